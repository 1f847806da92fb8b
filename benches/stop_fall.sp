illwake stop at a falling CLK edge
* ------------------------------------------------------------------------------
* stop_fall.sp    EN falls 2 ns after a CLK falling edge
* ------------------------------------------------------------------------------

.param t_stop = 2n

aedge  dclk  dedge  stop_edge
.model stop_edge d_inverter rise_delay=1n fall_delay=1n

.include stop.inc

.end

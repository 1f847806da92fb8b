illwake stop at a rising CLK edge
* ------------------------------------------------------------------------------
* stop_rise.sp    EN falls 2 ns after a CLK rising edge
* ------------------------------------------------------------------------------

.param t_stop = 2n

aedge  dclk  dedge  stop_edge
.model stop_edge d_buffer rise_delay=1n fall_delay=1n

.include stop.inc

.end

illwake stop in the CKV low phase
* ------------------------------------------------------------------------------
* stop_low.sp    EN falls 5 us after a CLK pulse ends
* ------------------------------------------------------------------------------

aedge  dclk  dedge  stop_edge
.model stop_edge d_inverter rise_delay=1n fall_delay=1n

.include stop.inc

.end

illwake stop in the CKV high phase
* ------------------------------------------------------------------------------
* stop_high.sp    EN falls 5 us into a CLK pulse
* ------------------------------------------------------------------------------

aedge  dclk  dedge  stop_edge
.model stop_edge d_buffer rise_delay=1n fall_delay=1n

.include stop.inc

.end

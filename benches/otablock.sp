otablock ota offset and excess phase at the loop crossover
* ------------------------------------------------------------------------------
* otablock.sp    ota offset and excess phase at the loop crossover
* ------------------------------------------------------------------------------

* INN sits on VREF through the reference resistor and C1, INP on the hold
* node. OUT drives the VCO's control device and the core's wire estimate.
* INP is first swept to where OUT meets the replica node, then held there for
* the AC run, so that no feedback element is needed.

.param vref   = 0.18

vdd    vdd    0      {vdd}
iib    vdd    ib     5.5n
iibvco vdd    ibvco  4.4n
rrun   run    vdd    10k
rpre   pre    0      10k
vinn   vrefs  0      {vref}
rinn   vrefs  inn    5.1meg
cinn   inn    0      11p
vinp   inps   0      dc {vref} ac 1
rinp   inps   inp    10k
chold  inp    0      2p
xdut   inp inn out ib run pre 0 ibvco vdd 0 ota
xvco   vdd    out    0     0     sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cw_out out    0      30f

.control
set num_threads=1
save v(out) v(ibvco) v(inp)

* input that brings OUT to the replica node, coarse then fine
dc vinp 0.17 0.19 100u
meas dc v_coarse when v(out)=v(ibvco) cross=1
let v_low  = v_coarse - 200u
let v_high = v_coarse + 200u
dc vinp $&v_low $&v_high 1u
meas dc v_trip when v(out)=v(ibvco) cross=1
let offset_mv = 1000 * (v_trip - 0.18)
echo "offset_mv     = $&offset_mv"

* phase beyond the integrator's 90 degrees at the loop crossover
alter @vinp[dc] = v_trip
ac dec 50 10 100k
let gain      = v(out) / v(inp)
let gain_mag  = mag(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac phase_loop find phase_deg at=2185
meas ac gain_loop  find gain_mag at=2185
let excess_deg = -90 - phase_loop
let gain_db    = 20 * log10(gain_loop)
echo "excess_deg    = $&excess_deg"
echo "gain_loop_db  = $&gain_db"
.endc

.end

presetbench ota preset buffer from VSS into the vco's control input
* ------------------------------------------------------------------------------
* presetbench.sp    preset buffer settling and ringing, loaded
* ------------------------------------------------------------------------------

.param t_run  = 20u
.param t_step = 600u
.param t_end  = 900u
.param i_step = 10n

* ------------------------------------------------------------------------------
* Supply, RUN and PRE
* ------------------------------------------------------------------------------
* PRE rises with RUN and stays high, so OUT starts from the VSS park.

vdd    vdd    0      {vdd}
vrund  rund   0      pwl(0 0 {t_run} 0 {t_run + 100n} {vdd})
rrun   rund   run    10k
vpred  pred   0      pwl(0 0 {t_run} 0 {t_run + 100n} {vdd})
rpre   pred   pre    10k

* ------------------------------------------------------------------------------
* Reference and its loads
* ------------------------------------------------------------------------------

xbm    vdd 0 run vref isc ibota ibvco ibnoc bmref
xrref  vref 0 rref
visc   isc    vsc    0
vsc    vsc    0      0.18
xnoc   ibnoc  ibnoc  0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42
cw_ir  vref   0      20f

* Hold node 20 mV below VREF, so that the main output pulls against the buffer
vhold  holdd  vref   -20m
rhold  holdd  vhold  10k
chold  vhold  0      2p

* ------------------------------------------------------------------------------
* Ota and its load
* ------------------------------------------------------------------------------
* OUT drives the vco and the core's 30 fF estimate on VCTRL, and the vco drives
* the clock buffer. A 10 nA step into OUT at t_step, a quarter of the buffer's
* tail, shows its small-signal ringing once the preset has settled. LOCK is
* held low, so the buffer drives OUT for the whole run.

xdut   vhold vref vctrl ibota run pre 0 ibvco vdd 0 ota
xvco   vctrl run ckv vdd 0 vco
cw_vc  vctrl  0      30f
xckb   ckv 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_1
cw_ckv ckv    0      20f
cw_ckb ckb    0      10f
istep  vdd    vctrl  pwl(0 0 {t_step} 0 {t_step + 100n} {i_step})

.option trtol=1
.tran 100n {t_end} 0 200n

.control
set num_threads=1
save v(vctrl) v(run)
run

* Large step: VSS to the replica level
let t_step  = 600e-6
let t_end   = 900e-6
let i_step  = 10e-9
let t_last  = t_step - 100e-6
let t_tail  = t_end - 100e-6
let vsup    = v(run)[length(v(run)) - 1]
let vhalf   = 0.5 * vsup
meas tran t_rise when v(run)=$&vhalf rise=1
meas tran v_pre avg v(vctrl) from=$&t_last to=$&t_step
meas tran v_peak max v(vctrl) from=$&t_rise to=$&t_step
let outside = abs(v(vctrl) / v_pre - 1) gt 0.01
let late    = outside * (time lt t_step) * time
meas tran t_out max late
let overshoot_pct = 100 * (v_peak / v_pre - 1)
let settle_us     = 1e6 * (t_out - t_rise)
let preset_mv     = 1000 * v_pre

* Small step into OUT
* The vco's kick on VCTRL, measured before the step, is taken off the peak.
meas tran v_top max v(vctrl) from=$&t_last to=$&t_step
meas tran v_post avg v(vctrl) from=$&t_tail to=$&t_end
meas tran v_ring max v(vctrl) from=$&t_step to=$&t_end
let shift    = v_post - v_pre
let ripple   = v_top - v_pre
let ring_pct = 100 * (v_ring - ripple - v_post) / shift
let band     = abs(v(vctrl) / v_post - 1) gt 0.01
let after    = band * (time gt t_step) * time
meas tran t_band max after
let step_us  = 1e6 * (t_band - t_step)
let ripple_mv = 1000 * ripple
let g_out_us = 1e6 * i_step / shift

echo "preset_mv     = $&preset_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us     = $&settle_us"
echo "ring_pct      = $&ring_pct"
echo "step_us       = $&step_us"
echo "g_out_us      = $&g_out_us"
echo "ripple_mv     = $&ripple_mv"
.endc

.end

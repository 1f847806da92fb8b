otabench ota gain, offset, preset and power-down
* ------------------------------------------------------------------------------
* otabench.sp    ota gain, offset, preset and power-down
* ------------------------------------------------------------------------------

* Ideal current sources stand in for the bmref outputs IBOTA and IBVCO until
* that cell exists. In the step run they follow RUN, as the reference will.
* They draw from each instance's own supply, so the supply currents include them.

.param vref  = 0.18
.param k_vco = 4.4
.param r_sc  = 5.1meg
.param c2    = 27p

* ------------------------------------------------------------------------------
* Loop stand-in
* ------------------------------------------------------------------------------
* The VCO and switched-capacitor branch are replaced by a gain of
* VREF/(n*U_T) from OUT to VHOLD with the R*C2 pole, so the operating point is
* the locked one and INP-INN there is the offset the loop sees.

vddl   vddl   0      {vdd}
vinnl  innl   0      {vref}
ibl    vddl   ibl    5n
ibvl   vddl   ibvl   4n
rrunl  runl   vddl   10k
vprel  prel0  0      pulse(0 {vdd} 800u 1u 1u 200u 2000u)
rprel  prel0  prel   10k
xloop  inpl innl outl ibl runl prel 0 ibvl vddl 0 ota
eloop  fbl    innl   outl   ibvl   {-k_vco}
rloop  fbl    fbfl   {r_sc}
cloop  fbfl   0      {c2}
vinj   inpl   fbfl   dc 0 ac 1

* ------------------------------------------------------------------------------
* Transconductance, output held at the replica voltage
* ------------------------------------------------------------------------------

vddg   vddg   0      {vdd}
vinng  inng   0      {vref}
vinpg  inpg   0      dc {vref} ac 1
ibg    vddg   ibg    5n
ibvg   vddg   ibvg   4n
rrung  rung   vddg   10k
rpreg  preg   0      10k
xgm    inpg inng outg ibg rung preg 0 ibvg vddg 0 ota
ehold  holdg  0      ibvg   0      1
vout   outg   holdg  0

* ------------------------------------------------------------------------------
* RUN and PRE steps
* ------------------------------------------------------------------------------
* INP sits 20 mV below INN so that the main output pulls OUT towards VSS while
* the buffer presets it, the worst case for the preset error.

vdds   vdds   0      {vdd}
vinns  inns   0      {vref}
vinps  inps   0      {vref-0.02}
ibs    vdds   ibs    pulse(0 5n 100u 1u 1u 1000u 2000u)
ibvs   vdds   ibvs   pulse(0 4n 100u 1u 1u 1000u 2000u)
vrun   runs0  0      pulse(0 {vdd} 100u 1u 1u 1000u 2000u)
rruns  runs0  runs   10k
vpre   pres0  0      pulse(0 {vdd} 400u 1u 1u 300u 2000u)
rpres  pres0  pres   10k
xstep  inps inns outs ibs runs pres 0 ibvs vdds 0 ota

.control
set num_threads=1
save all

* operating point and offset
op
let offset_mv = 1000*(v(inpl)-v(innl))
echo "offset_mv     = $&offset_mv"

* gain, transconductance and loop phase margin
ac dec 20 1e-5 1e5
let gain    = mag(v(outl)/v(inpl))
let gm      = mag(i(vout))
meas ac gain_low find gain at=1e-5
meas ac gm_low find gm at=1
let loop    = -v(fbfl)/v(inpl)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_cross when loop_db=0
meas ac ph_cross find loop_ph when loop_db=0
let gain_db = 20*log10(gain_low)
let gm_ns   = 1e9*gm_low
let pm_deg  = 180+ph_cross
echo "gm_ns         = $&gm_ns"
echo "gain_db       = $&gain_db"
echo "pm_deg        = $&pm_deg"
echo "f_cross_hz    = $&f_cross"

* supply currents, preset and power-down
tran 0.2u 1500u
meas tran i_run   avg i(vddl) from=1200u to=1500u
meas tran i_pre   avg i(vdds) from=650u  to=700u
meas tran i_off   avg i(vdds) from=1300u to=1500u
let preset_diff   = v(outs)-v(ibvs)
let preset_gap    = abs(preset_diff)
meas tran err_pre find preset_diff at=700u
meas tran t_pre   when preset_gap=5m fall=1 td=400u
meas tran out_before find v(outl) at=999u
meas tran out_after  find v(outl) at=1010u
let i_na          = -1e9*i_run
let i_pre_na      = -1e9*i_pre
let i_off_na      = -1e9*i_off
let preset_err_mv = 1000*err_pre
let release_mv    = 1000*(out_after-out_before)
let preset_t_us   = 1e6*(t_pre-400u)

echo "i_na          = $&i_na"
echo "i_pre_na      = $&i_pre_na"
echo "preset_err_mv = $&preset_err_mv"
echo "preset_t_us   = $&preset_t_us"
echo "i_off_na      = $&i_off_na"
echo "release_mv    = $&release_mv"
.endc

.end

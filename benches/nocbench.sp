noc phases into the scbank at code 28, biased from bmref and loaded as in the core
* ------------------------------------------------------------------------------
* nocbench.sp    noc phases, sample window and current, core loads
* ------------------------------------------------------------------------------

.param period = {1/32768}
.param t_run  = 5u
.param t_ck   = {t_run + period/2}
.param t_rise = {t_ck + 10*period}
.param t_fall = {t_rise + period/2}
.param t_stop = {t_rise + 2.25*period}
.param t_end  = {t_stop + 40u}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

* The noc has a supply of its own so that its current reads alone
vdd    vdd   0     {vdd}
vnoc   vdd   vddn  0

* RUN rises after time zero, since bmref starts from its kick on that edge,
* and falls again in the middle of P1
vrun   rund  0     pwl(0 0 {t_run} 0 {t_run + 5n} {vdd} {t_stop} {vdd} {t_stop + 5n} 0)
rrun   rund  run   10k

* CK from a kit inverter, as from the VCO's output stage, rising at t_ck
vck    ckd   0     pulse({vdd} 0 {t_ck} 2n 2n {period/2 - 2n} {period})
xck    ckd   0 0 vdd vdd ck sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Reference and its loads
* ------------------------------------------------------------------------------

xbm    vdd 0 run ir vsc ibota ibvco ibnoc bmref
xrref  ir 0 rref

* Diodes as at the ota's IB and IBVCO inputs
xlo    ibota ibota 0 0 sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+      nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xlv    ibvco ibvco 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+      nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* ------------------------------------------------------------------------------
* noc and the scbank at code 28
* ------------------------------------------------------------------------------

xdut   ck run ibnoc p1 p1b p2 p2b ps psb vddn 0 noc

xbank  vsc vhold p1 p1b p2 p2b ps psb
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+      vdd 0 scbank

* Wire estimates of the core
cw_ck    ck    0  20f
cw_p1    p1    0  10f
cw_p1b   p1b   0  10f
cw_p2    p2    0  10f
cw_p2b   p2b   0  10f
cw_ps    ps    0  10f
cw_psb   psb   0  10f
cw_ir    ir    0  20f
cw_vsc   vsc   0  20f
cw_vhold vhold 0  20f

* Edges of a nanosecond must get points of their own within the 20 ns steps
.option trtol=1

.tran 5n {t_end} 0 20n
.save v(ck) v(p1) v(p1b) v(p2) v(p2b) v(ps) v(psb) i(vnoc)

* ------------------------------------------------------------------------------
* Figures of the eleventh cycle
* ------------------------------------------------------------------------------

.param low  = {0.2*vdd}
.param half = {0.5*vdd}

* Peaks and lowest complements over one period
.meas tran p1_max   max v(p1)  from={t_rise - 1u} to={t_rise - 1u + period}
.meas tran p2_max   max v(p2)  from={t_rise - 1u} to={t_rise - 1u + period}
.meas tran ps_max   max v(ps)  from={t_rise - 1u} to={t_rise - 1u + period}
.meas tran p1b_min  min v(p1b) from={t_rise - 1u} to={t_rise - 1u + period}
.meas tran p2b_min  min v(p2b) from={t_rise - 1u} to={t_rise - 1u + period}
.meas tran psb_min  min v(psb) from={t_rise - 1u} to={t_rise - 1u + period}
.meas tran p1_peak_pct  param='100*p1_max/vdd'
.meas tran p2_peak_pct  param='100*p2_max/vdd'
.meas tran ps_peak_pct  param='100*ps_max/vdd'
.meas tran p1b_low_pct  param='100*p1b_min/vdd'
.meas tran p2b_low_pct  param='100*p2b_min/vdd'
.meas tran psb_low_pct  param='100*psb_min/vdd'

* Edges after CK rises, at 20 % of VDD and at VDD/2
.meas tran t_p2_fall when v(p2)=low  fall=1 td={t_rise - 1u}
.meas tran t_p1_rise when v(p1)=low  rise=1 td={t_rise - 1u}
.meas tran t_p1_on   when v(p1)=half rise=1 td={t_rise - 1u}

* Edges after CK falls
.meas tran t_ps_on   when v(ps)=half rise=1 td={t_fall - 1u}
.meas tran t_ps_off  when v(ps)=half fall=1 td={t_fall - 1u}
.meas tran t_p1_off  when v(p1)=half fall=1 td={t_fall - 1u}
.meas tran t_p1_fall when v(p1)=low  fall=1 td={t_fall - 1u}
.meas tran t_p2_rise when v(p2)=low  rise=1 td={t_fall - 1u}

.meas tran ps_to_p1_ns        param='(t_p1_off - t_ps_off)*1e9'
.meas tran ps_width_ns        param='(t_ps_off - t_ps_on)*1e9'
.meas tran nonoverlap_rise_ns param='(t_p1_rise - t_p2_fall)*1e9'
.meas tran nonoverlap_fall_ns param='(t_p2_rise - t_p1_fall)*1e9'
.meas tran p1_duty_pct        param='100*(t_p1_off - t_p1_on)/period'

* Supply current over two settled periods, and with RUN low before and after
.meas tran i_run      avg i(vnoc) from={t_rise - period} to={t_rise + period}
.meas tran i_before   avg i(vnoc) from=1u to={t_run - 1u}
.meas tran i_after    avg i(vnoc) from={t_stop + 20u} to={t_end}
.meas tran i_na       param='1e9*i_run'
.meas tran i_off_na   param='1e9*max(i_before, i_after)'

.end

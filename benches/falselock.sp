illwake loop released from far above its lock
* ------------------------------------------------------------------------------
* falselock.sp    core loop released from sixteen times its vco current
* ------------------------------------------------------------------------------

.param t_on      = 20u
.param t_release = 0.3m
.param t_stop    = 4m

.include ../spice/illwake_core.spice

* Supply and RUN, PRE held low
vdda   vdd   0  {vdd}
vrund  rund  0  pwl(0 0 {t_on} 0 {t_on + 100n} {vdd})
rrun   rund  run  10k
vpre   pre   0  0

* Code 28, as a static thermometer
vhigh  high  0  {vdd}

xcore  vdd 0 run pre 0 ckv
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      high high high high high high high high high high high high high high
+      high high high high high high high high high high high high high high
+      illwake_core

* Next stage: the clock buffer ahead of the gate and the sequencer
xckb   ckv 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_1
cw_ckb ckb 0  10f

* Forced level
* A replica of the vco's control device at 64 nA, sixteen times the 4 nA of
* the preset, puts CKV well above 1/(4d) at every corner. VCTRL at VDD would
* run the vco near 70 MHz, where the run costs some 46 s of CPU a microsecond.
itop   vdd   vtop   64n
xtop   vtop  vtop  0 0  sky130_fd_pr__nfet_01v8  L=8  W=2  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
+      nrd=0.145  nrs=0.145  sa=0  sb=0  sd=0  mult=1
etop   vforced 0  vtop 0  1

* The switch holds VCTRL there while the bias starts and the branch runs at
* that rate, then opens at t_release and leaves the loop alone.
vforce force 0  pwl(0 {vdd} {t_release} {vdd} {t_release + 100n} 0)
sforce vforced xcore.vctrl  force  0  force_switch
.model force_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

.option trtol=1 reltol=1e-3 chgtol=1e-14
.tran 100n {t_stop} 0 200n
.save v(ckv) v(force) v(xcore.vctrl) v(xcore.vhold) v(vtop)

* The loop returns at loose tolerances, and they tighten 0.5 ms before the
* last 0.4 ms that the settled test reads. A run whose VCTRL climbs 50 mV above
* the forced level is stopped there, as a loop that runs away to the top.
.control
stop when time > 0.3m
run
let guard = v(vtop)[length(time) - 1] + 0.05
delete all
stop when v(xcore.vctrl) > $&guard
stop when time > 3.1m
resume
if time[length(time) - 1] > 3.09m
  delete all
  option reltol=1e-4 chgtol=1e-15
  stop when v(xcore.vctrl) > $&guard
  resume
end
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata falselock.txt v(ckv) v(force) v(xcore.vctrl) v(xcore.vhold) v(vtop)
.endc

.end

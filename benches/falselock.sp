illwake loop started from the vco's top
* ------------------------------------------------------------------------------
* falselock.sp    core loop released from VCTRL at VDD
* ------------------------------------------------------------------------------

.param t_on      = 20u
.param t_release = 0.3m
.param t_stop    = 2m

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

* VCTRL forced to VDD
* The switch holds the vco at its top frequency while the bias starts and the
* branch runs at that rate, then opens at t_release and leaves the loop alone.
vforce force 0  pwl(0 {vdd} {t_release} {vdd} {t_release + 100n} 0)
sforce vdd   xcore.vctrl  force  0  force_switch
.model force_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

.option trtol=1 chgtol=1e-15
.tran 100n {t_stop} 0 200n
.save v(ckv) v(force) v(xcore.vctrl) v(xcore.vhold)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata falselock.txt v(ckv) v(force) v(xcore.vctrl) v(xcore.vhold)
.endc

.end

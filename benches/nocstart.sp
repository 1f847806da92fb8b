noc phases while the bias starts, biased from bmref and loaded as in the core
* ------------------------------------------------------------------------------
* nocstart.sp    P1 and P2 from RUN rising until the bias has settled
* ------------------------------------------------------------------------------

.param period = {1/32768}
.param t_run  = 5u
.param t_end  = {t_run + 300u}

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}

* RUN rises while CK is low, so that P2's clock input is open from the start
vrun   rund  0     pwl(0 0 {t_run} 0 {t_run + 5n} {vdd})
rrun   rund  run   10k

* CK from a kit inverter, running before RUN as the vco's output may
vck    ckd   0     pulse(0 {vdd} {t_run - 2u} 2n 2n {period/2 - 2n} {period})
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

xdut   ck run ibnoc p1 p1b p2 p2b ps psb vdd 0 noc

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
.save v(run) v(ck) v(p1) v(p2)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata nocstart.txt v(run) v(ck) v(p1) v(p2)
.endc

.end

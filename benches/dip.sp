illwake supply dip with READY high
* ------------------------------------------------------------------------------
* dip.sp    VDD dips to 0.8 V while READY is high
* ------------------------------------------------------------------------------

.param code      = 28
.param code_step = 28
.param t_step    = 1
.param t_on      = 20u
.param t_dip     = 3m
.param t_edge    = 3u
.param t_low     = 5u
.param v_low     = 0.8
.param t_off     = {t_dip + 1.5m}

* VDD and VDDL dip together, as they are tied on chip. EN comes from the
* SoC's own domain and stays high through the dip.
vdda   vdda  0  pwl(0 {vdd} {t_dip} {vdd} {t_dip + t_edge} {v_low}
+                 {t_dip + t_edge + t_low} {v_low} {t_dip + 2*t_edge + t_low} {vdd})
vddl   vddl  0  pwl(0 {vdd} {t_dip} {vdd} {t_dip + t_edge} {v_low}
+                 {t_dip + t_edge + t_low} {v_low} {t_dip + 2*t_edge + t_low} {vdd})

.include ../spice/illwake.spice
.include options.inc
.include fixture.inc
.include enable.inc

.tran 100n {t_off + 300u} 0 50n
.save v(vdda) v(en) v(clk) v(ready) v(xdut.ckv) v(xdut.run)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dip.txt v(vdda) v(en) v(clk) v(ready) v(xdut.ckv) v(xdut.run)
.endc

.end

illwake restart after a short stop
* ------------------------------------------------------------------------------
* restart.sp    EN low for one CKV cycle, twice
* ------------------------------------------------------------------------------

.param code      = 28
.param code_step = 28
.param t_step    = 1
.param t_on      = 20u
.param t_low     = 31u
.param t_early   = 0.25m
.param t_late    = 2.9m
.param t_within  = 3m

.include ../spice/illwake.spice
.include options.inc
.include supply.inc
.include fixture.inc

* EN drops once during the preset and once with READY high. Each drop lasts a
* little over one CKV cycle, so RUN falls in both, and after the late one it is
* low for less than a cycle, as the gate waits for a CKV low phase.
ven    end   0  pwl(0 0 {t_on} 0 {t_on + 100n} {vdd}
+                 {t_early} {vdd} {t_early + 100n} 0 {t_early + t_low} 0 {t_early + t_low + 100n} {vdd}
+                 {t_late} {vdd} {t_late + 100n} 0 {t_late + t_low} 0 {t_late + t_low + 100n} {vdd})
ren    end   en 10k

.tran 100n {t_late + t_low + t_within} 0 50n
.save v(en) v(clk) v(ready) i(vdda) v(xdut.ckv) v(xdut.run)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata restart.txt v(en) v(clk) v(ready) i(vdda) v(xdut.ckv) v(xdut.run)
.endc

.end

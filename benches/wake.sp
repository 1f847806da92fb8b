illwake wake-up, settled frequency and stop
* ------------------------------------------------------------------------------
* wake.sp    cold start, 6 ms run, EN dropped
* ------------------------------------------------------------------------------

.param code      = 28
.param code_step = 28
.param t_step    = 1
.param t_on      = 20u
.param t_off     = {t_on + 6m}

.include ../spice/illwake.spice
.include options.inc
.include supply.inc
.include fixture.inc
.include enable.inc

.tran 100n {t_off + 120u} 0 50n
.save v(en) v(clk) v(ready) i(vdda) i(vddl) v(xdut.ckv) v(xdut.pre)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt v(en) v(clk) v(ready) i(vdda) i(vddl) v(xdut.ckv) v(xdut.pre)
.endc

.end

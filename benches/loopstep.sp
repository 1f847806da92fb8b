illwake locked loop, one trim step
* ------------------------------------------------------------------------------
* loopstep.sp    overshoot after a one-code capacitor step
* ------------------------------------------------------------------------------

.param code      = 28
.param code_step = 29
.param t_step    = 2m
.param t_on      = 20u
.param t_off     = 4m

.include ../spice/illwake.spice
.include options.inc
.include supply.inc
.include fixture.inc
.include enable.inc

.tran 100n 3m 0 50n
.save v(xdut.ckv)

.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loopstep.txt v(xdut.ckv)
.endc

.end

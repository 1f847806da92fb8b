* ------------------------------------------------------------------------------
* ramp.inc    supplies ramped from 0 V, every node discharged
* ------------------------------------------------------------------------------

.param code    = 28
.param t_ramp  = 100u
.param t_stop  = {t_ramp + 3.1m}

vdda   vdda  0  pwl(0 0 {t_ramp} {vdd})
vddl   vddl  0  pwl(0 0 {t_ramp} {vdd})

.include ../spice/illwake.spice
.include options.inc
.include fixture.inc

.tran 100n {t_stop} 0 50n
.save v(vdda) v(en) v(clk) v(ready) v(xdut.por)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ramp.txt v(vdda) v(en) v(clk) v(ready) v(xdut.por)
.endc

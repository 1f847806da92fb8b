illwake power-up with EN high
* ------------------------------------------------------------------------------
* ramp_high.sp    VDD ramps from 0 V with EN tied high
* ------------------------------------------------------------------------------

.param code_step = 28
.param t_step    = 1

ven    end   0  pwl(0 0 {t_ramp} {vdd})
ren    end   en 10k

.include ramp.inc

.end

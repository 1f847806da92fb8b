illwake power-up with EN low
* ------------------------------------------------------------------------------
* ramp_low.sp    VDD ramps from 0 V, EN rises 100 us after it
* ------------------------------------------------------------------------------

.param code_step = 28
.param t_step    = 1

ven    end   0  pwl(0 0 {t_ramp + 100u} 0 {t_ramp + 100.1u} {vdd})
ren    end   en 10k

.include ramp.inc

.end

illwake power-down after a short run
* ------------------------------------------------------------------------------
* pd.sp    EN low: analog current and output levels
* ------------------------------------------------------------------------------

.param code      = 28
.param code_step = 28
.param t_step    = 1
.param t_on      = 20u
.param t_off     = 300u

.include ../spice/illwake.spice
.include options.inc
.include supply.inc
.include fixture.inc
.include enable.inc

.tran 100n 1.2m 0 50n
.save v(clk) v(ready) i(vdda) i(vddl)

.meas tran i_a      avg i(vdda) from=0.9m to=1.2m
.meas tran il_a     avg i(vddl) from=0.9m to=1.2m
.meas tran clk_max  max v(clk)   from=0.5m to=1.2m
.meas tran rdy_max  max v(ready) from=0.5m to=1.2m
.meas tran i_na     param='-i_a*1e9'
.meas tran i_logic_na param='-il_a*1e9'
.meas tran out_max_v  param='max(clk_max, rdy_max)'

.end

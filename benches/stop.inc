* ------------------------------------------------------------------------------
* stop.inc    EN dropped a set time after a CLK edge
* ------------------------------------------------------------------------------

.param code      = 28
.param code_step = 28
.param t_step    = 1
.param t_on      = 20u
.param t_arm     = 2.5m

.include ../spice/illwake.spice
.include options.inc
.include supply.inc
.include fixture.inc

* EN rises at t_on and falls t_stop after the first chosen CLK edge past t_arm
vwant  want  0  pwl(0 0 {t_arm} 0 {t_arm + 100n} {vdd})
venon  enon  0  pwl(0 0 {t_on} 0 {t_on + 100n} {vdd})
astopi [want clk enon] [dwant dclk denon] stop_in
aarm   dwant dedge null null dstop nstop stop_hold
aenab  [denon nstop] denable stop_and
aen    [denable] [end] stop_out
ren    end   en  10k

.model stop_in   adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model stop_hold d_dff clk_delay=1n rise_delay={t_stop} fall_delay={t_stop} ic=0
.model stop_and  d_and rise_delay=1n fall_delay=1n
.model stop_out  dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

.tran 100n {t_arm + 200u} 0 50n
.save v(en) v(clk) v(ready) v(xdut.run)

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stop.txt v(en) v(clk) v(ready) v(xdut.run)
.endc

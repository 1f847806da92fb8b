por release on a supply ramp and its current afterwards
* ------------------------------------------------------------------------------
* porbench.sp    power-on reset: release level, static current
* ------------------------------------------------------------------------------

.param t_ramp = 100u

vdd    vdd   0  pwl(0 0 {t_ramp} {vdd})
xdut   vdd 0 por por

* The sequencer's input and the core's wire estimate
cw_por por   0  10f

.tran 10n {t_ramp + 300u} 0 50n

.meas tran t_release when v(por)={0.5*vdd} fall=1
.meas tran v_release find v(vdd) when v(por)={0.5*vdd} fall=1
.meas tran i_after   avg i(vdd) from={t_ramp + 200u} to={t_ramp + 300u}
.meas tran release_us param='t_release*1e6'
.meas tran i_static_na param='-i_after*1e9'
.meas tran release_v   param='v_release'

.end

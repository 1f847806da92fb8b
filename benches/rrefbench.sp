rrefbench reference resistor value, ratio and C1 corner
* ------------------------------------------------------------------------------
* rrefbench.sp    reference resistor value, ratio and C1 corner
* ------------------------------------------------------------------------------

* IR near its locked value, from the reference's mirror output resistance, into
* the ota's INN gate and the core's wire estimate on IR.

.param i_ref = 35n

iir    0      vref   dc {i_ref} ac 1
rmir   vref   0      10g
xdut   vref   0      rref
xinn   fold   vref   tail   vdd   sky130_fd_pr__pfet_01v8 L=20 W=14 nf=1
+      ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0
vdd    vdd    0      {vdd}
vtail  tail   0      0.7
vfold  fold   0      0.3
cw_ir  vref   0      20f

.control
set num_threads=1
save v(vref) v(xdut.mid)

* resistance and ratio
op
let i_ref   = 35e-9
let r_total = v(vref) / i_ref
let r_high  = (v(vref) - v(xdut.mid)) / i_ref
let r_xhigh = v(xdut.mid) / i_ref
let r_mohm  = r_total / 1e6
let ratio   = r_high / r_xhigh
echo "r_mohm        = $&r_mohm"
echo "ratio         = $&ratio"

* filter corner of R and C1
ac dec 50 10 1e6
let zmag = mag(v(vref))
meas ac z_low find zmag at=10
let z_corner = z_low / sqrt(2)
meas ac f_corner when zmag=z_corner
let f_corner_khz = f_corner / 1000
echo "f_corner_khz  = $&f_corner_khz"
.endc

.end

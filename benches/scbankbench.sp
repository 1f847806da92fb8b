scbankbench trim steps of the switched capacitor from AC runs
* ------------------------------------------------------------------------------
* scbankbench.sp    trim steps of the switched capacitor from AC runs
* ------------------------------------------------------------------------------

* VSC is driven at 1 kHz through 1 kOhm with P1 closed, and the switched
* capacitance of a code is what it adds to the run with P1 open, which holds C2,
* the switch junctions and the core's wire estimates. Gates sit at the rails,
* as the noc and the sequencer hold them.

.param code   = 0
.param closed = 1

vsrc   vin    0      dc 0.18 ac 1
rsrc   vin    vsc    1k
vp1    p1     0      {closed * vdd}
vp1b   p1b    0      {(1 - closed) * vdd}
vp2    p2     0      0
vp2b   p2b    0      {vdd}
vps    ps     0      0
vpsb   psb    0      {vdd}
vdd    vdd    0      {vdd}
cw_vsc   vsc    0    20f
cw_vhold vhold  0    20f
cw_p1    p1     0    10f
cw_p2    p2     0    10f
cw_ps    ps     0    10f

vt0   t0   0  {code > 0 ? vdd : 0}
vt1   t1   0  {code > 1 ? vdd : 0}
vt2   t2   0  {code > 2 ? vdd : 0}
vt3   t3   0  {code > 3 ? vdd : 0}
vt4   t4   0  {code > 4 ? vdd : 0}
vt5   t5   0  {code > 5 ? vdd : 0}
vt6   t6   0  {code > 6 ? vdd : 0}
vt7   t7   0  {code > 7 ? vdd : 0}
vt8   t8   0  {code > 8 ? vdd : 0}
vt9   t9   0  {code > 9 ? vdd : 0}
vt10  t10  0  {code > 10 ? vdd : 0}
vt11  t11  0  {code > 11 ? vdd : 0}
vt12  t12  0  {code > 12 ? vdd : 0}
vt13  t13  0  {code > 13 ? vdd : 0}
vt14  t14  0  {code > 14 ? vdd : 0}
vt15  t15  0  {code > 15 ? vdd : 0}
vt16  t16  0  {code > 16 ? vdd : 0}
vt17  t17  0  {code > 17 ? vdd : 0}
vt18  t18  0  {code > 18 ? vdd : 0}
vt19  t19  0  {code > 19 ? vdd : 0}
vt20  t20  0  {code > 20 ? vdd : 0}
vt21  t21  0  {code > 21 ? vdd : 0}
vt22  t22  0  {code > 22 ? vdd : 0}
vt23  t23  0  {code > 23 ? vdd : 0}
vt24  t24  0  {code > 24 ? vdd : 0}
vt25  t25  0  {code > 25 ? vdd : 0}
vt26  t26  0  {code > 26 ? vdd : 0}
vt27  t27  0  {code > 27 ? vdd : 0}
vt28  t28  0  {code > 28 ? vdd : 0}
vt29  t29  0  {code > 29 ? vdd : 0}
vt30  t30  0  {code > 30 ? vdd : 0}
vt31  t31  0  {code > 31 ? vdd : 0}
vt32  t32  0  {code > 32 ? vdd : 0}
vt33  t33  0  {code > 33 ? vdd : 0}
vt34  t34  0  {code > 34 ? vdd : 0}
vt35  t35  0  {code > 35 ? vdd : 0}
vt36  t36  0  {code > 36 ? vdd : 0}
vt37  t37  0  {code > 37 ? vdd : 0}
vt38  t38  0  {code > 38 ? vdd : 0}
vt39  t39  0  {code > 39 ? vdd : 0}
vt40  t40  0  {code > 40 ? vdd : 0}
vt41  t41  0  {code > 41 ? vdd : 0}
vt42  t42  0  {code > 42 ? vdd : 0}
vt43  t43  0  {code > 43 ? vdd : 0}
vt44  t44  0  {code > 44 ? vdd : 0}
vt45  t45  0  {code > 45 ? vdd : 0}
vt46  t46  0  {code > 46 ? vdd : 0}
vt47  t47  0  {code > 47 ? vdd : 0}
vt48  t48  0  {code > 48 ? vdd : 0}
vt49  t49  0  {code > 49 ? vdd : 0}
vt50  t50  0  {code > 50 ? vdd : 0}
vt51  t51  0  {code > 51 ? vdd : 0}
vt52  t52  0  {code > 52 ? vdd : 0}
vt53  t53  0  {code > 53 ? vdd : 0}
vt54  t54  0  {code > 54 ? vdd : 0}
vt55  t55  0  {code > 55 ? vdd : 0}
vt56  t56  0  {code > 56 ? vdd : 0}
vt57  t57  0  {code > 57 ? vdd : 0}
vt58  t58  0  {code > 58 ? vdd : 0}
vt59  t59  0  {code > 59 ? vdd : 0}
vt60  t60  0  {code > 60 ? vdd : 0}
vt61  t61  0  {code > 61 ? vdd : 0}
vt62  t62  0  {code > 62 ? vdd : 0}

xdut   vsc vhold p1 p1b p2 p2b ps psb
+      t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+      vdd 0 scbank

.control
set num_threads=1
save i(vsrc)

* P1 open: what stays on VSC
alterparam closed = 0
reset
ac lin 1 1e3 1e3
let c_open = -imag(i(vsrc)) / (2 * pi * 1e3)
set open = "$&c_open"
alterparam closed = 1

* every code, with the largest and smallest step
set before = 0
set step_max = -1
set step_min = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $code
  reset
  ac lin 1 1e3 1e3
  let c_code = -imag(i(vsrc)) / (2 * pi * 1e3) - $open
  if $code = 0
    set c_first = "$&c_code"
  else
    let step = 100 * (c_code / $before - 1)
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  if $code = 28
    set c_default = "$&c_code"
  end
  set before = "$&c_code"
end

let step_max_pct = $step_max
let step_min_pct = $step_min
let c0_pf        = 1e12 * $c_first
let c28_pf       = 1e12 * $c_default
let c63_pf       = 1e12 * $before
let up_pct       = 100 * (c28_pf / c0_pf - 1)
let down_pct     = 100 * (1 - c28_pf / c63_pf)
echo "step_max_pct  = $&step_max_pct"
echo "step_min_pct  = $&step_min_pct"
echo "c0_pf         = $&c0_pf"
echo "c28_pf        = $&c28_pf"
echo "c63_pf        = $&c63_pf"
echo "up_pct        = $&up_pct"
echo "down_pct      = $&down_pct"
.endc

.end

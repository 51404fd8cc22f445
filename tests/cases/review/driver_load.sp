wt_tgmux2_1 driver load on A0
* ---------------------------------------------------------------------------
* driver_load.sp
* Ideal ramp and inv_1 driving A0 of wt_tgmux2_1
* ---------------------------------------------------------------------------
* PROJECT_ROOT in the environment is the project's root, run.sh sets it

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PROJECT_ROOT/build/extracted/wt_tgmux2_1.spice
.include $PROJECT_ROOT/build/extracted/sg13g2_inv_1.spice

.temp 25
.param supply = 1.2
.param slew   = 50p
.param ramp   = {slew/0.6}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Slew is 20-80 %, so the full ramp is slew/0.6
Vdd    vdd    0  {supply}
Vramp  ramp   0  PULSE(0 {supply} 100p {ramp} {ramp} 3n)
Vinput input  0  PULSE({supply} 0 100p {ramp} {ramp} 3n)

* ---------------------------------------------------------------------------
* Benches
* ---------------------------------------------------------------------------

.subckt bench ramp input vdd params: load=100f

* Ideal ramp into A0, A0 selected
Xramp      y_ramp   ramp     0  0    vdd  vdd  0  wt_tgmux2_1
Cramp      y_ramp   0        {load}

* inv_1 into A0, A1 selected
Xpin_inv   a0_pin   input    vdd  0  sg13g2_inv_1
Xpin       y_pin    a0_pin   0  vdd  0    vdd  0  wt_tgmux2_1
Cpin       y_pin    0        {load}

* inv_1 into A0, A0 selected
Xpath_inv  a0_path  input    vdd  0  sg13g2_inv_1
Xpath      y_path   a0_path  0  0    vdd  vdd  0  wt_tgmux2_1
Cpath      y_path   0        {load}

.ends

X100f  ramp input vdd bench load=100f
X10f   ramp input vdd bench load=10f

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 6.5n
let half = v(vdd)[0]/2

* Rise and fall name the edge at Y, or at A0 for the pin figure
foreach load 100f 10f
  meas tran ramp_rise_$load  TRIG v(ramp)  VAL=$&half RISE=1 TARG v(x{$load}.y_ramp)  VAL=$&half RISE=1
  meas tran ramp_fall_$load  TRIG v(ramp)  VAL=$&half FALL=1 TARG v(x{$load}.y_ramp)  VAL=$&half FALL=1
  meas tran pin_rise_$load   TRIG v(input) VAL=$&half FALL=1 TARG v(x{$load}.a0_pin)  VAL=$&half RISE=1
  meas tran pin_fall_$load   TRIG v(input) VAL=$&half RISE=1 TARG v(x{$load}.a0_pin)  VAL=$&half FALL=1
  meas tran path_rise_$load  TRIG v(input) VAL=$&half FALL=1 TARG v(x{$load}.y_path)  VAL=$&half RISE=1
  meas tran path_fall_$load  TRIG v(input) VAL=$&half RISE=1 TARG v(x{$load}.y_path)  VAL=$&half FALL=1
end

echo
foreach case rise_100f fall_100f rise_10f fall_10f
  let ramp_{$case}_ps   = ramp_$case*1e12
  let pin_{$case}_ps    = pin_$case*1e12
  let sum_{$case}_ps    = ramp_{$case}_ps + pin_{$case}_ps
  let path_{$case}_ps   = path_$case*1e12
  let excess_{$case}_ps = path_{$case}_ps - sum_{$case}_ps
  print ramp_{$case}_ps pin_{$case}_ps sum_{$case}_ps path_{$case}_ps excess_{$case}_ps
end
.endc

.end

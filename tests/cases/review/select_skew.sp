wt_tgmux2_1 select skew from A0 to A1
* ---------------------------------------------------------------------------
* select_skew.sp
* Skewed S and S_N switching wt_tgmux2_1 to A1
* ---------------------------------------------------------------------------
* PROJECT_ROOT in the environment is the project's root, run.sh sets it

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PROJECT_ROOT/build/extracted/wt_tgmux2_1.spice

.temp 25
.param supply = 1.2
.param slew   = 50p
.param ramp   = {slew/0.6}
.param skew   = 150p
.param start  = 300p
.param load   = 10f

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* Slew is 20-80 %, so the full ramp is slew/0.6
Vdd           vdd           0  {supply}
Vselect       s             0  PULSE(0 {supply} {start} {ramp} {ramp} 2n)
Vlate         s_n_late      0  PULSE({supply} 0 {start+skew} {ramp} {ramp} 2n)
Valigned      s_n_aligned   0  PULSE({supply} 0 {start} {ramp} {ramp} 2n)
Vearly        s_n_early     0  PULSE({supply} 0 {start-skew} {ramp} {ramp} 2n)

* ---------------------------------------------------------------------------
* Benches
* ---------------------------------------------------------------------------

* A0 held at 0 and A1 at 1, Y starts at A0
Xlate     y_late     0  vdd  s  s_n_late     vdd  0  wt_tgmux2_1
Xaligned  y_aligned  0  vdd  s  s_n_aligned  vdd  0  wt_tgmux2_1
Xearly    y_early    0  vdd  s  s_n_early    vdd  0  wt_tgmux2_1
Clate     y_late     0  {load}
Caligned  y_aligned  0  {load}
Cearly    y_early    0  {load}

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 1.5n
let half = v(vdd)[0]/2

* Crossings as absolute times, as Y may cross before S in the early case
meas tran select    WHEN v(s)=$&half         RISE=1
meas tran late      WHEN v(y_late)=$&half    RISE=1
meas tran aligned   WHEN v(y_aligned)=$&half RISE=1
meas tran early     WHEN v(y_early)=$&half   RISE=1

* Y at the end of each overlap
meas tran level_late   FIND v(y_late)  WHEN v(s_n_late)=$&half FALL=1
meas tran level_early  FIND v(y_early) WHEN v(s)=$&half        RISE=1

echo
let cross_late_ps            = (late - select)*1e12
let cross_aligned_ps         = (aligned - select)*1e12
let cross_early_ps           = (early - select)*1e12
let late_minus_aligned_ps    = cross_late_ps - cross_aligned_ps
let early_minus_aligned_ps   = cross_early_ps - cross_aligned_ps
let level_late_v             = level_late
let level_early_v            = level_early
print cross_late_ps cross_aligned_ps cross_early_ps late_minus_aligned_ps early_minus_aligned_ps
print level_late_v level_early_v
.endc

.end

bias_loop: loop gain of the full-scale bias loop at trim codes 0, 16 and 31
* =============================================================================================
* bias_loop.sp: full-scale bias loop gain and operating current
* =============================================================================================

.include ../spice/txdac_fsbias.sp
.include next_stage.sp

* ---------------------------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------------------------

vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vdd_digital}
* bandgap stand-in, 1k source resistance to each copy
vbg      bg     0      0.4


* ---------------------------------------------------------------------------------------------
* Loops under test at trim codes 0, 16 and 31
* ---------------------------------------------------------------------------------------------

* Each loop is broken for AC only: the inductor closes it at DC, the capacitor drives fbin in
* AC. The break takes the input pair's gate off fb, and cgate puts its 0.19 pF (tt) back. Each
* copy has its own reference resistor and a resistor-only target at its code.
vdrive   drive  0      dc 0 ac 1

rbgc0    bg     vrefc0  1k
xbiasc0   vrefc0  0      0      0      0      0     iref0c0  iref1c0  fbc0   fbinc0  avdd  0  txdac_fsbias
lbreakc0  fbc0   fbinc0  1G
cbreakc0  fbinc0  drive  1G
cgatec0   fbc0   0      190f
vsensec0  iref0c0  i0xc0   0
xnextc0   i0xc0   iref1c0  avdd   next_stage
vtargetc0 bg     topc0   0
xtargetc0 topc0   0      0      0      0      0      0     avdd  0      txdac_trimres

rbgc16   bg     vrefc16 1k
xbiasc16  vrefc16 dvdd   0      0      0      0     iref0c16 iref1c16 fbc16  fbinc16 avdd  0  txdac_fsbias
lbreakc16 fbc16  fbinc16 1G
cbreakc16 fbinc16 drive  1G
cgatec16  fbc16  0      190f
vsensec16 iref0c16 i0xc16  0
xnextc16  i0xc16  iref1c16 avdd   next_stage
vtargetc16 bg     topc16  0
xtargetc16 topc16  0      dvdd   0      0      0      0     avdd  0      txdac_trimres

rbgc31   bg     vrefc31 1k
xbiasc31  vrefc31 dvdd   dvdd   dvdd   dvdd   dvdd  iref0c31 iref1c31 fbc31  fbinc31 avdd  0  txdac_fsbias
lbreakc31 fbc31  fbinc31 1G
cbreakc31 fbinc31 drive  1G
cgatec31  fbc31  0      190f
vsensec31 iref0c31 i0xc31  0
xnextc31  i0xc31  iref1c31 avdd   next_stage
vtargetc31 bg     topc31  0
xtargetc31 topc31  0      dvdd   dvdd   dvdd   dvdd   dvdd  avdd  0      txdac_trimres

* ---------------------------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------------------------

* Every copy prints phase_margin_deg and iref_error_pct, so the rows take the worst code.
* Preset values make a failed measure visible: a failed meas keeps the old value.
.control
save fbc0 fbinc0 i(vsensec0) i(vtargetc0) fbc16 fbinc16 i(vsensec16) i(vtargetc16) fbc31 fbinc31 i(vsensec31) i(vtargetc31) i(vavdd)

* operating currents against the resistors alone
op
let avdd_ua = -1e6 * i(vavdd)
echo "avdd_ua = $&avdd_ua"
* code 0
let iref_ua   = 1e6 * i(vsensec0)
let target_ua = 1e6 * i(vtargetc0)
let iref_err  = 100 * (iref_ua - target_ua) / target_ua
echo "iref_code0_ua = $&iref_ua"
echo "target_code0_ua = $&target_ua"
echo "iref_error_pct = $&iref_err"
if abs(iref_err) > 5
  echo "error: I_ref misses vref/R_ref by more than 5 % at trim code 0"
  quit 1
end

* code 16
let iref_ua   = 1e6 * i(vsensec16)
let target_ua = 1e6 * i(vtargetc16)
let iref_err  = 100 * (iref_ua - target_ua) / target_ua
echo "iref_code16_ua = $&iref_ua"
echo "target_code16_ua = $&target_ua"
echo "iref_error_pct = $&iref_err"
if abs(iref_err) > 5
  echo "error: I_ref misses vref/R_ref by more than 5 % at trim code 16"
  quit 1
end

* code 31
let iref_ua   = 1e6 * i(vsensec31)
let target_ua = 1e6 * i(vtargetc31)
let iref_err  = 100 * (iref_ua - target_ua) / target_ua
echo "iref_code31_ua = $&iref_ua"
echo "target_code31_ua = $&target_ua"
echo "iref_error_pct = $&iref_err"
if abs(iref_err) > 5
  echo "error: I_ref misses vref/R_ref by more than 5 % at trim code 31"
  quit 1
end

* loop gains
ac dec 50 10 10G
* code 0
let gain  = -v(fbc0) / v(fbinc0)
let gdb   = db(gain)
let phase = 180 / pi * cph(gain)
let dc_db    = -999
let dc_phase = -999
let unity_hz = -1
let unity_ph = -999
meas ac dc_db find gdb at=10
meas ac dc_phase find phase at=10
meas ac unity_hz when gdb=0 cross=1
meas ac unity_ph find phase when gdb=0 cross=1
if dc_db < 0
  echo "error: loop gain below unity at DC, trim code 0"
  quit 1
end
if abs(dc_phase) > 45
  echo "error: loop phase at DC is not that of negative feedback, trim code 0"
  quit 1
end
if unity_hz < 0
  echo "error: loop gain has no unity crossing, trim code 0"
  quit 1
end
let margin    = 180 + unity_ph
let unity_mhz = unity_hz / 1e6
echo "loop_gain_code0_db = $&dc_db"
echo "unity_code0_mhz = $&unity_mhz"
echo "phase_margin_code0_deg = $&margin"
echo "loop_gain_db = $&dc_db"
echo "phase_margin_deg = $&margin"

* code 16
let gain  = -v(fbc16) / v(fbinc16)
let gdb   = db(gain)
let phase = 180 / pi * cph(gain)
let dc_db    = -999
let dc_phase = -999
let unity_hz = -1
let unity_ph = -999
meas ac dc_db find gdb at=10
meas ac dc_phase find phase at=10
meas ac unity_hz when gdb=0 cross=1
meas ac unity_ph find phase when gdb=0 cross=1
if dc_db < 0
  echo "error: loop gain below unity at DC, trim code 16"
  quit 1
end
if abs(dc_phase) > 45
  echo "error: loop phase at DC is not that of negative feedback, trim code 16"
  quit 1
end
if unity_hz < 0
  echo "error: loop gain has no unity crossing, trim code 16"
  quit 1
end
let margin    = 180 + unity_ph
let unity_mhz = unity_hz / 1e6
echo "loop_gain_code16_db = $&dc_db"
echo "unity_code16_mhz = $&unity_mhz"
echo "phase_margin_code16_deg = $&margin"
echo "loop_gain_db = $&dc_db"
echo "phase_margin_deg = $&margin"

* code 31
let gain  = -v(fbc31) / v(fbinc31)
let gdb   = db(gain)
let phase = 180 / pi * cph(gain)
let dc_db    = -999
let dc_phase = -999
let unity_hz = -1
let unity_ph = -999
meas ac dc_db find gdb at=10
meas ac dc_phase find phase at=10
meas ac unity_hz when gdb=0 cross=1
meas ac unity_ph find phase when gdb=0 cross=1
if dc_db < 0
  echo "error: loop gain below unity at DC, trim code 31"
  quit 1
end
if abs(dc_phase) > 45
  echo "error: loop phase at DC is not that of negative feedback, trim code 31"
  quit 1
end
if unity_hz < 0
  echo "error: loop gain has no unity crossing, trim code 31"
  quit 1
end
let margin    = 180 + unity_ph
let unity_mhz = unity_hz / 1e6
echo "loop_gain_code31_db = $&dc_db"
echo "unity_code31_mhz = $&unity_mhz"
echo "phase_margin_code31_deg = $&margin"
echo "loop_gain_db = $&dc_db"
echo "phase_margin_deg = $&margin"
.endc
.end

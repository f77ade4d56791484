bias_loop: loop gain of the full-scale bias loop at trim codes 0, 16 and 31
* =============================================================================================
* bias_loop.sp: full-scale bias loop gain and operating current
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* ---------------------------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------------------------

vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vdd_digital}
* bandgap stand-in, 1k source resistance to each copy
vbg      bg     0      0.4

* ---------------------------------------------------------------------------------------------
* Next stage: cascode bias and the array, common nodes held near their operating level
* ---------------------------------------------------------------------------------------------

.subckt next_stage iref0 iref1 avdd
xcasbias iref0  iref1  vbn    vcas   avdd   0      txdac_casbias
xarray   d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 dl0 dl1 vbn vcas 0 txdac_array
vcommon  common 0      0.5
rd0     d0     common 1
rd1     d1     common 1
rd2     d2     common 1
rd3     d3     common 1
rd4     d4     common 1
rd5     d5     common 1
rd6     d6     common 1
rd7     d7     common 1
rd8     d8     common 1
rd9     d9     common 1
rd10    d10    common 1
rd11    d11    common 1
rd12    d12    common 1
rd13    d13    common 1
rd14    d14    common 1
rd15    d15    common 1
rd16    d16    common 1
rd17    d17    common 1
rd18    d18    common 1
rd19    d19    common 1
rd20    d20    common 1
rd21    d21    common 1
rd22    d22    common 1
rd23    d23    common 1
rd24    d24    common 1
rd25    d25    common 1
rd26    d26    common 1
rd27    d27    common 1
rd28    d28    common 1
rd29    d29    common 1
rd30    d30    common 1
rd31    d31    common 1
rd32    d32    common 1
rd33    d33    common 1
rd34    d34    common 1
rd35    d35    common 1
rd36    d36    common 1
rd37    d37    common 1
rd38    d38    common 1
rd39    d39    common 1
rd40    d40    common 1
rd41    d41    common 1
rd42    d42    common 1
rd43    d43    common 1
rd44    d44    common 1
rd45    d45    common 1
rd46    d46    common 1
rd47    d47    common 1
rd48    d48    common 1
rd49    d49    common 1
rd50    d50    common 1
rd51    d51    common 1
rd52    d52    common 1
rd53    d53    common 1
rd54    d54    common 1
rd55    d55    common 1
rd56    d56    common 1
rd57    d57    common 1
rd58    d58    common 1
rd59    d59    common 1
rd60    d60    common 1
rd61    d61    common 1
rd62    d62    common 1
rd63    dl0    common 1
rd64    dl1    common 1
.ends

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

trim_steps: delivered bias current at trim codes 0, 15, 16, 17 and 31
* =============================================================================================
* trim_steps.sp: full-scale bias current against trim code
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* ---------------------------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------------------------

vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vdd_digital}
vbg      bg     0      0.4
rbg      bg     vref   1k

* ---------------------------------------------------------------------------------------------
* One loop per code, trim4 first
* ---------------------------------------------------------------------------------------------

xcode0   vref   0      0      0      0      0      i0a   i0b   fb0   fb0   avdd  0  txdac_fsbias
xcode15  vref   0      dvdd   dvdd   dvdd   dvdd   i15a  i15b  fb15  fb15  avdd  0  txdac_fsbias
xcode16  vref   dvdd   0      0      0      0      i16a  i16b  fb16  fb16  avdd  0  txdac_fsbias
xcode17  vref   dvdd   0      0      0      dvdd   i17a  i17b  fb17  fb17  avdd  0  txdac_fsbias
xcode31  vref   dvdd   dvdd   dvdd   dvdd   dvdd   i31a  i31b  fb31  fb31  avdd  0  txdac_fsbias

* ---------------------------------------------------------------------------------------------
* Next stage, diode-connected stand-ins
* ---------------------------------------------------------------------------------------------

vsense0  i0a    l0     0
vsense15 i15a   l15    0
vsense16 i16a   l16    0
vsense17 i17a   l17    0
vsense31 i31a   l31    0
xl0a     l0     l0     0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl15a    l15    l15    0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl16a    l16    l16    0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl17a    l17    l17    0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl31a    l31    l31    0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl0b     i0b    i0b    0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl15b    i15b   i15b   0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl16b    i16b   i16b   0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl17b    i17b   i17b   0      0      sg13_lv_nmos  w=4u  l=2u  ng=1
xl31b    i31b   i31b   0      0      sg13_lv_nmos  w=4u  l=2u  ng=1

* ---------------------------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------------------------

.control
save i(vsense0) i(vsense15) i(vsense16) i(vsense17) i(vsense31)
op
let i_code0_ua  = 1e6 * i(vsense0)
let i_code15_ua = 1e6 * i(vsense15)
let i_code16_ua = 1e6 * i(vsense16)
let i_code17_ua = 1e6 * i(vsense17)
let i_code31_ua = 1e6 * i(vsense31)
let step_15_16_pct = 100 * (i_code16_ua - i_code15_ua) / i_code16_ua
let step_16_17_pct = 100 * (i_code17_ua - i_code16_ua) / i_code16_ua
let range_low_pct  = 100 * (i_code0_ua / i_code16_ua - 1)
let range_high_pct = 100 * (i_code31_ua / i_code16_ua - 1)
echo "i_code0_ua = $&i_code0_ua"
echo "i_code15_ua = $&i_code15_ua"
echo "i_code16_ua = $&i_code16_ua"
echo "i_code17_ua = $&i_code17_ua"
echo "i_code31_ua = $&i_code31_ua"
echo "step_15_16_pct = $&step_15_16_pct"
echo "step_16_17_pct = $&step_16_17_pct"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
.endc
.end

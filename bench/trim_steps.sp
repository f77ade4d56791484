trim_steps: delivered bias current at trim codes 0, 15, 16, 17 and 31
* =============================================================================================
* trim_steps.sp: full-scale bias current against trim code
* =============================================================================================

.include ../spice/txdac_fsbias.sp
.include next_stage.sp

* ---------------------------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------------------------

vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vdd_digital}
vbg      bg     0      0.4
rbg      bg     vref   1k

* ---------------------------------------------------------------------------------------------
* One loop per code, trim4 first, each driving its own cascode bias and array
* ---------------------------------------------------------------------------------------------

* A diode stand-in for the next stage read 97.5 uA at code 16 against the resistor's 103.4 uA
* at ss, res and cap bcs, 85 C, 1.14 V, and moved the step; the real load does not.

xcode0   vref   0      0      0      0      0     i0a   i0b   fb0   fb0   avdd  0  txdac_fsbias
xcode15  vref   0      dvdd   dvdd   dvdd   dvdd  i15a  i15b  fb15  fb15  avdd  0  txdac_fsbias
xcode16  vref   dvdd   0      0      0      0     i16a  i16b  fb16  fb16  avdd  0  txdac_fsbias
xcode17  vref   dvdd   0      0      0      dvdd  i17a  i17b  fb17  fb17  avdd  0  txdac_fsbias
xcode31  vref   dvdd   dvdd   dvdd   dvdd   dvdd  i31a  i31b  fb31  fb31  avdd  0  txdac_fsbias

vsense0   i0a   l0    0
vsense15  i15a  l15   0
vsense16  i16a  l16   0
vsense17  i17a  l17   0
vsense31  i31a  l31   0

xnext0    l0    i0b   avdd   next_stage
xnext15   l15   i15b  avdd   next_stage
xnext16   l16   i16b  avdd   next_stage
xnext17   l17   i17b  avdd   next_stage
xnext31   l31   i31b  avdd   next_stage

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

startup: full-scale bias start-up from supply ramps in both orders, trim codes 0, 16 and 31
* =============================================================================================
* startup.sp: bias loop start-up, avdd first and dvdd first
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* ---------------------------------------------------------------------------------------------
* Reference and supplies
* ---------------------------------------------------------------------------------------------

* bandgap stand-in, settled from t = 0, 1k source resistance to each copy
vbg      bg     0      0.4

* each ramp takes 1 us from 0; the other supply follows 1 us later
vavdda   avdda  0      pwl(0 0  1u {vdd})
vdvdda   dvdda  0      pwl(0 0  1u 0  2u {vdd_digital})
vavddb   avddb  0      pwl(0 0  1u 0  2u {vdd})
vdvddb   dvddb  0      pwl(0 0  1u {vdd_digital})
vavddt   avddt  0      {vdd}
vdvddt   dvddt  0      {vdd_digital}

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
* Loops at trim codes 0, 16 and 31, trim pins on dvdd
* ---------------------------------------------------------------------------------------------

* trim code 0, avdd first
rbgac0   bg     vrefac0  1k
xbiasac0 vrefac0  0      0      0      0      0      irefa0c0  irefa1c0  fbac0  fbac0  avdda  0  txdac_fsbias
vsenseac0 irefa0c0  ia0xc0  0
xnextac0 ia0xc0  irefa1c0  avdda  next_stage

* trim code 0, dvdd first
rbgbc0   bg     vrefbc0  1k
xbiasbc0 vrefbc0  0      0      0      0      0      irefb0c0  irefb1c0  fbbc0  fbbc0  avddb  0  txdac_fsbias
vsensebc0 irefb0c0  ib0xc0  0
xnextbc0 ib0xc0  irefb1c0  avddb  next_stage

* trim code 0, resistor alone with settled supplies
vtargetc0 bg     topc0   0
xtargetc0 topc0   0      0      0      0      0      0      avddt  0      txdac_trimres

* trim code 16, avdd first
rbgac16  bg     vrefac16 1k
xbiasac16 vrefac16 dvdda  0      0      0      0      irefa0c16 irefa1c16 fbac16 fbac16 avdda  0  txdac_fsbias
vsenseac16 irefa0c16 ia0xc16 0
xnextac16 ia0xc16 irefa1c16 avdda  next_stage

* trim code 16, dvdd first
rbgbc16  bg     vrefbc16 1k
xbiasbc16 vrefbc16 dvddb  0      0      0      0      irefb0c16 irefb1c16 fbbc16 fbbc16 avddb  0  txdac_fsbias
vsensebc16 irefb0c16 ib0xc16 0
xnextbc16 ib0xc16 irefb1c16 avddb  next_stage

* trim code 16, resistor alone with settled supplies
vtargetc16 bg     topc16  0
xtargetc16 topc16  0      dvddt  0      0      0      0      avddt  0      txdac_trimres

* trim code 31, avdd first
rbgac31  bg     vrefac31 1k
xbiasac31 vrefac31 dvdda  dvdda  dvdda  dvdda  dvdda  irefa0c31 irefa1c31 fbac31 fbac31 avdda  0  txdac_fsbias
vsenseac31 irefa0c31 ia0xc31 0
xnextac31 ia0xc31 irefa1c31 avdda  next_stage

* trim code 31, dvdd first
rbgbc31  bg     vrefbc31 1k
xbiasbc31 vrefbc31 dvddb  dvddb  dvddb  dvddb  dvddb  irefb0c31 irefb1c31 fbbc31 fbbc31 avddb  0  txdac_fsbias
vsensebc31 irefb0c31 ib0xc31 0
xnextbc31 ib0xc31 irefb1c31 avddb  next_stage

* trim code 31, resistor alone with settled supplies
vtargetc31 bg     topc31  0
xtargetc31 topc31  0      dvddt  dvddt  dvddt  dvddt  dvddt  avddt  0      txdac_trimres

* ---------------------------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------------------------

* settling is read from these waveforms by txdac/settle.py
.control
save i(vsenseac0) i(vsensebc0) i(vtargetc0) i(vsenseac16) i(vsensebc16) i(vtargetc16) i(vsenseac31) i(vsensebc31) i(vtargetc31)
tran 5n 8u 0 10n
wrdata startup.txt i(vsenseac0) i(vsensebc0) i(vtargetc0) i(vsenseac16) i(vsensebc16) i(vtargetc16) i(vsenseac31) i(vsensebc31) i(vtargetc31)
.endc
.end

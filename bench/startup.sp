startup: full-scale bias start-up from supply ramps in both orders, trim codes 0, 16 and 31
* =============================================================================================
* startup.sp: bias loop start-up, avdd first and dvdd first
* =============================================================================================

.include ../spice/txdac_fsbias.sp
.include next_stage.sp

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

startup: full-scale bias start-up from supply ramps in both orders
* =============================================================================================
* startup.sp: bias loop start-up, avdd first and dvdd first
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* ---------------------------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------------------------

* bandgap stand-in, settled from t = 0, 1k source resistance to each copy
vbg      bg     0      0.4
rbga     bg     vrefa  1k
rbgb     bg     vrefb  1k

* ---------------------------------------------------------------------------------------------
* avdd first, dvdd 1 us later
* ---------------------------------------------------------------------------------------------

* each ramp takes 1 us from 0
vavdda   avdda  0      pwl(0 0  1u {vdd})
vdvdda   dvdda  0      pwl(0 0  1u 0  2u {vdd_digital})

* trim code 16, high bit on dvdd
xbiasa   vrefa  dvdda  0      0      0      0      irefa0  irefa1  fba  fba  avdda  0  txdac_fsbias

* cascode bias generator and the array's gates; the switches' common nodes are held near
* their operating level
vsensea  irefa0 irefa0x 0
xcasbiasa irefa0x irefa1 vbna vcasa avdda 0 txdac_casbias
xarraya d0a d1a d2a d3a d4a d5a d6a d7a d8a d9a d10a d11a d12a d13a d14a d15a d16a d17a d18a d19a d20a d21a d22a d23a d24a d25a d26a d27a d28a d29a d30a d31a d32a d33a d34a d35a d36a d37a d38a d39a d40a d41a d42a d43a d44a d45a d46a d47a d48a d49a d50a d51a d52a d53a d54a d55a d56a d57a d58a d59a d60a d61a d62a dl0a dl1a vbna vcasa 0 txdac_array
rd0a d0a commona 1
rd1a d1a commona 1
rd2a d2a commona 1
rd3a d3a commona 1
rd4a d4a commona 1
rd5a d5a commona 1
rd6a d6a commona 1
rd7a d7a commona 1
rd8a d8a commona 1
rd9a d9a commona 1
rd10a d10a commona 1
rd11a d11a commona 1
rd12a d12a commona 1
rd13a d13a commona 1
rd14a d14a commona 1
rd15a d15a commona 1
rd16a d16a commona 1
rd17a d17a commona 1
rd18a d18a commona 1
rd19a d19a commona 1
rd20a d20a commona 1
rd21a d21a commona 1
rd22a d22a commona 1
rd23a d23a commona 1
rd24a d24a commona 1
rd25a d25a commona 1
rd26a d26a commona 1
rd27a d27a commona 1
rd28a d28a commona 1
rd29a d29a commona 1
rd30a d30a commona 1
rd31a d31a commona 1
rd32a d32a commona 1
rd33a d33a commona 1
rd34a d34a commona 1
rd35a d35a commona 1
rd36a d36a commona 1
rd37a d37a commona 1
rd38a d38a commona 1
rd39a d39a commona 1
rd40a d40a commona 1
rd41a d41a commona 1
rd42a d42a commona 1
rd43a d43a commona 1
rd44a d44a commona 1
rd45a d45a commona 1
rd46a d46a commona 1
rd47a d47a commona 1
rd48a d48a commona 1
rd49a d49a commona 1
rd50a d50a commona 1
rd51a d51a commona 1
rd52a d52a commona 1
rd53a d53a commona 1
rd54a d54a commona 1
rd55a d55a commona 1
rd56a d56a commona 1
rd57a d57a commona 1
rd58a d58a commona 1
rd59a d59a commona 1
rd60a d60a commona 1
rd61a d61a commona 1
rd62a d62a commona 1
rdl0a dl0a commona 1
rdl1a dl1a commona 1
vcommona commona 0 0.5

* ---------------------------------------------------------------------------------------------
* dvdd first, avdd 1 us later
* ---------------------------------------------------------------------------------------------

vavddb   avddb  0      pwl(0 0  1u 0  2u {vdd})
vdvddb   dvddb  0      pwl(0 0  1u {vdd_digital})

xbiasb   vrefb  dvddb  0      0      0      0      irefb0  irefb1  fbb  fbb  avddb  0  txdac_fsbias

vsenseb  irefb0 irefb0x 0
xcasbiasb irefb0x irefb1 vbnb vcasb avddb 0 txdac_casbias
xarrayb d0b d1b d2b d3b d4b d5b d6b d7b d8b d9b d10b d11b d12b d13b d14b d15b d16b d17b d18b d19b d20b d21b d22b d23b d24b d25b d26b d27b d28b d29b d30b d31b d32b d33b d34b d35b d36b d37b d38b d39b d40b d41b d42b d43b d44b d45b d46b d47b d48b d49b d50b d51b d52b d53b d54b d55b d56b d57b d58b d59b d60b d61b d62b dl0b dl1b vbnb vcasb 0 txdac_array
rd0b d0b commonb 1
rd1b d1b commonb 1
rd2b d2b commonb 1
rd3b d3b commonb 1
rd4b d4b commonb 1
rd5b d5b commonb 1
rd6b d6b commonb 1
rd7b d7b commonb 1
rd8b d8b commonb 1
rd9b d9b commonb 1
rd10b d10b commonb 1
rd11b d11b commonb 1
rd12b d12b commonb 1
rd13b d13b commonb 1
rd14b d14b commonb 1
rd15b d15b commonb 1
rd16b d16b commonb 1
rd17b d17b commonb 1
rd18b d18b commonb 1
rd19b d19b commonb 1
rd20b d20b commonb 1
rd21b d21b commonb 1
rd22b d22b commonb 1
rd23b d23b commonb 1
rd24b d24b commonb 1
rd25b d25b commonb 1
rd26b d26b commonb 1
rd27b d27b commonb 1
rd28b d28b commonb 1
rd29b d29b commonb 1
rd30b d30b commonb 1
rd31b d31b commonb 1
rd32b d32b commonb 1
rd33b d33b commonb 1
rd34b d34b commonb 1
rd35b d35b commonb 1
rd36b d36b commonb 1
rd37b d37b commonb 1
rd38b d38b commonb 1
rd39b d39b commonb 1
rd40b d40b commonb 1
rd41b d41b commonb 1
rd42b d42b commonb 1
rd43b d43b commonb 1
rd44b d44b commonb 1
rd45b d45b commonb 1
rd46b d46b commonb 1
rd47b d47b commonb 1
rd48b d48b commonb 1
rd49b d49b commonb 1
rd50b d50b commonb 1
rd51b d51b commonb 1
rd52b d52b commonb 1
rd53b d53b commonb 1
rd54b d54b commonb 1
rd55b d55b commonb 1
rd56b d56b commonb 1
rd57b d57b commonb 1
rd58b d58b commonb 1
rd59b d59b commonb 1
rd60b d60b commonb 1
rd61b d61b commonb 1
rd62b d62b commonb 1
rdl0b dl0b commonb 1
rdl1b dl1b commonb 1
vcommonb commonb 0 0.5

* ---------------------------------------------------------------------------------------------
* Target: resistor alone at code 16, top forced at vref, supplies settled
* ---------------------------------------------------------------------------------------------

vavddt   avddt  0      {vdd}
vdvddt   dvddt  0      {vdd_digital}
vtarget  bg     top    0
xtarget  top    0      dvddt  0      0      0      0      avddt  0      txdac_trimres

* ---------------------------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------------------------

.control
save i(vsensea) i(vsenseb) i(vtarget)
tran 5n 8u 0 10n

* settling is read from these waveforms by txdac/settle.py
let target_amp = -1
meas tran target_amp find i(vtarget) at=8u
wrdata startup.txt i(vsensea) i(vsenseb) i(vtarget)
.endc
.end

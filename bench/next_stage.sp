* =============================================================================================
* next_stage.sp: what the full-scale bias drives, for the bias benches
* =============================================================================================

* Cascode bias and the array, every drain held at 0.5 V through 1 ohm, near the switches'
* common-node level: the load that I_ref sees in the converter.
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

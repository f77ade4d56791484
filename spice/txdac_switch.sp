* =============================================================================================
* txdac_switch.sp: NMOS differential current switch of one cell
* =============================================================================================

.subckt txdac_switch d gp gn outp outn avss
* W 8u: Vgs 0.66 V at ss_1v14_85C with Vsb 0.45 V (nmos tables); 46 mV more common node than
* W 5u (static probe, code 255) for the cascode's margin; feedthrough of one net pair is then
* about 0.43 pV s of the 1 pV s budget
xmp outp gp d avss sg13_lv_nmos w=8u l=0.13u ng=2
xmn outn gn d avss sg13_lv_nmos w=8u l=0.13u ng=2

* wire to the column bus, estimate
cwp outp avss 2f
cwn outn avss 2f
.ends

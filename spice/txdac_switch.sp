* =============================================================================================
* txdac_switch.sp: NMOS differential current switch of one cell
* =============================================================================================

.subckt txdac_switch d gp gn outp outn avss
* W 8u: Vgs 0.66 V at ss_1v14_85C with Vsb 0.45 V (nmos tables); 46 mV more common node than
* W 5u (static probe, code 255) for the cascode's margin; feedthrough of one net pair is then
* about 0.43 pV s of the 1 pV s budget
xmp outp gp d avss sg13_lv_nmos w=8u l=0.13u ng=2
xmn outn gn d avss sg13_lv_nmos w=8u l=0.13u ng=2

* Drain strap up to the output bus, from the floorplan (txdac/floorplan.py): Metal1 0.26 um over
* the 4 um drain finger, between source columns 0.25 um away, 386.0 aF/um; the via stack to the
* bus is left out. The bus itself is in txdac_analog.
cwp outp avss 1.544f
cwn outn avss 1.544f
.ends

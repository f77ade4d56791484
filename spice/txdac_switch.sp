* =============================================================================================
* txdac_switch.sp: NMOS differential current switch of one cell
* =============================================================================================

.subckt txdac_switch d gp gn outp outn avss
* W 5u holds gate-drain feedthrough to about one pair's share of the glitch budget; L minimum for speed
xmp outp gp d avss sg13_lv_nmos w=5u l=0.13u ng=2
xmn outn gn d avss sg13_lv_nmos w=5u l=0.13u ng=2

* wire to the column bus, estimate
cwp outp avss 2f
cwn outn avss 2f
.ends

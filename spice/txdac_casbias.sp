* =============================================================================================
* txdac_casbias.sp: array gate and cascode bias from replicas
* =============================================================================================

.subckt txdac_casbias iref0 iref1 vbn vcas avdd avss

* ---------------------------------------------------------------------------------------------
* vbn: replica unary cell, diode-connected at the cascode drain
* ---------------------------------------------------------------------------------------------

* four unit sources as in the array, so vbn carries the array's Vds
xu0 sr vbn avss avss sg13_lv_nmos w=15u l=1.25u ng=2
xu1 sr vbn avss avss sg13_lv_nmos w=15u l=1.25u ng=2
xu2 sr vbn avss avss sg13_lv_nmos w=15u l=1.25u ng=2
xu3 sr vbn avss avss sg13_lv_nmos w=15u l=1.25u ng=2
* unary cascode copy
xcr vbn vcas sr avss sg13_lv_nmos w=56u l=0.5u ng=8
* strap from the copy input to the gate line, estimate
rw0 iref0 vbn 2

* ---------------------------------------------------------------------------------------------
* vcas: cascode replica on a triode device
* ---------------------------------------------------------------------------------------------

* Four times the cell current, so vcas recovers within a few periods from the kick of a
* full-scale step through the cascodes' gate-drain capacitance (24 ns at one cell current).
* cascode copy at the array's current density, diode-connected
xcc vcas vcas sc avss sg13_lv_nmos w=224u l=0.5u ng=32
* triode device: W 22u puts the unit at Vdsat + 64 to 97 mV and the cascode at Vdsat + 101
* to 339 mV over the four corners (static probe at code 255, 12u/1u unit); gate on vcas
* tracks overdrive. It stays at L 1u with the 15u/1.25u unit, whose Vdsat at the same W/L is
* within 1 mV of the 12u/1u unit's in the nmos tables. Scaled to 27.5u/1.25u, its lower
* threshold took 11 mV off the unit's margin at tt.
xt  sc vcas avss avss sg13_lv_nmos w=22u l=1u ng=4
* strap from the copy input to the cascode line, estimate
rw1 iref1 vcas 2

* ---------------------------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------------------------

* 2 pF each, cap_cmim at about 1.5 fF/um2
xdbn vbn avss cap_cmim w=37u l=37u
xdcas vcas avss cap_cmim w=37u l=37u
* About 25 pF of thin-oxide NMOS (15 fF/um2, in inversion at vcas). Every switching cell's
* common-node dip couples into vcas through its cascode's gate-drain capacitance; with 2 pF
* alone a full-scale step moved vcas 5 mV at ss_1v14_85C and the units' current 0.2 %.
xdcasmos avss vcas avss avss sg13_lv_nmos w=160u l=10u ng=8
.ends

* =============================================================================================
* txdac_latch.sp: falling-edge retiming latch with high-crossing switch driver
* =============================================================================================

.subckt txdac_latch sel ck gp gn dvdd dvss

* ---------------------------------------------------------------------------------------------
* Select input
* ---------------------------------------------------------------------------------------------

* minimum inverter, light load on the 1 kOhm sel line
xmi1 selb sel  dvss dvss sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmi2 selb sel  dvdd dvdd sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ---------------------------------------------------------------------------------------------
* Master, transparent while ck is high
* ---------------------------------------------------------------------------------------------

* The clocked device sits next to the latch node, so a sel edge that arrives while ck is
* still low shares no charge into the held state.
* ck device 0.8u holds the ck load down; data device 1u, 352 uA/um at Vgs 1.2 V (nmos tt table)
xmm1 mb   ck   n1   dvss sg13_lv_nmos w=0.8u  l=0.13u ng=1
xmm2 n1   sel  dvss dvss sg13_lv_nmos w=1u    l=0.13u ng=1
xmm3 m    ck   n2   dvss sg13_lv_nmos w=0.8u  l=0.13u ng=1
xmm4 n2   selb dvss dvss sg13_lv_nmos w=1u    l=0.13u ng=1

* keeper, 69 uA pull-up (173 uA/um, pmos tt table), under half the write stack
xmm5 m    mb   dvss dvss sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmm6 m    mb   dvdd dvdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
xmm7 mb   m    dvss dvss sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmm8 mb   m    dvdd dvdd sg13_lv_pmos w=0.4u  l=0.13u ng=1

* ---------------------------------------------------------------------------------------------
* Slave and driver, transparent while ck is low
* ---------------------------------------------------------------------------------------------

* The slave nodes are the switch gates. A write stack pulls the rising gate up against a
* weak keeper, and the falling gate lets go only once the rising one is near dvdd, so the
* pair crosses high and one switch always conducts.
* The clocked device sits at the gate node. At the rail, a master flip while the slave held
* shared the data device's charge into the held gate, a code-dependent blip of 16 mV on the
* output. At the gate node each ck edge couples the same into every cell, so the output
* moves linearly with the code instead.
* ck device 3u and data device 4u, about 300 uA at 173 uA/um (pmos tt table) against a 31 uA
* keeper: with the 8u switch this holds the crossing at 1.07 V or more and the common-node dip
* under 37 mV at all four corners (latch bench); ck load about 10 fF
xms1 gp   ck   p1   dvdd sg13_lv_pmos w=3u   l=0.13u ng=1
xms2 p1   mb   dvdd dvdd sg13_lv_pmos w=4u   l=0.13u ng=1
xms3 gn   ck   p2   dvdd sg13_lv_pmos w=3u   l=0.13u ng=1
xms4 p2   m    dvdd dvdd sg13_lv_pmos w=4u   l=0.13u ng=1

* keeper: strong pull-up holds the on gate at dvdd
xms5 gp   gn   dvdd dvdd sg13_lv_pmos w=1u    l=0.13u ng=1
xms7 gn   gp   dvdd dvdd sg13_lv_pmos w=1u    l=0.13u ng=1

* keeper: weak pull-down, 31 uA (210 uA/um at L 0.5u, nmos tt table), sets the crossing
xms6 gp   gn   dvss dvss sg13_lv_nmos w=0.15u l=0.5u  ng=1
xms8 gn   gp   dvss dvss sg13_lv_nmos w=0.15u l=0.5u  ng=1

* strap to the switch pair, estimate
cwgp gp dvss 1f
cwgn gn dvss 1f
.ends

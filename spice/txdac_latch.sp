* =============================================================================================
* txdac_latch.sp: falling-edge retiming latch with high-crossing switch driver
* =============================================================================================

.subckt txdac_latch sel ck gp gn dvdd dvss

* ---------------------------------------------------------------------------------------------
* Select and clock inputs
* ---------------------------------------------------------------------------------------------

* minimum inverter, light load on the 1 kOhm sel line
xmi1 selb sel  dvss dvss sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmi2 selb sel  dvdd dvdd sg13_lv_pmos w=0.6u  l=0.13u ng=1

* ck's inverter closes the master through ckb and drives the slave through rck. The slave's
* clocked devices put their channel charge on t and tb, and the driver passes it to the switch
* gates. On the slow edge of cks most of it drains through the open device and the data device
* instead, which cut one held cell's feedthrough from 46 to 13 uV (latch bench, tt) for 145 ps
* more delay.
* fanout about 1.7 into the master's 2u clocked gates and rck, under 33 ps (inv_delay tt table at
* fanout 2); the ck pin's only load, as the clock tree assumes
xmc1 ckb  ck   dvss dvss sg13_lv_nmos w=0.8u  l=0.13u ng=1
xmc2 ckb  ck   dvdd dvdd sg13_lv_pmos w=1.6u  l=0.13u ng=1

* 21 kOhm (1360 Ohm/sq, rhigh) into about 4 fF; 15 kOhm left 15 uV of feedthrough
* (slice deck), 30 kOhm 8.5 uV for 60 ps more delay
xrck ckb  cks  dvss rhigh w=0.5u l=7u

* cks buffered, first stage at a low threshold, so the master opens about 130 ps after the
* slave has closed (cks below 0.4 V, slice deck, tt). With the master on ckb alone a sel that
* came soon after the rising edge, as at the fast corner, would have reached the open slave.
* second stage into the master's two 4u rail devices
xmc3 ckn  cks  dvss dvss sg13_lv_nmos w=0.3u  l=0.13u ng=1
xmc4 ckn  cks  dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmc5 ckm  ckn  dvss dvss sg13_lv_nmos w=0.5u  l=0.13u ng=1
xmc6 ckm  ckn  dvdd dvdd sg13_lv_pmos w=1u    l=0.13u ng=1

* ---------------------------------------------------------------------------------------------
* Master, transparent while ck is high
* ---------------------------------------------------------------------------------------------

* The device on ckb sits next to the latch node, so a sel edge that arrives while ck is
* still low shares no charge into the held state. ckb closes the master at the capture edge,
* ckm opens it once the slave has closed.
* write stack 2u + 1u + 4u, at least the old 1u + 1u stack's 87 uA (173 uA/um, pmos tt table),
* twice the cross pull-down; the sel devices stay at 1u, the sel load that the decoder is
* timed with. The wide rail device keeps q3 near dvdd while the stack writes: with 1u x 3 the
* setup rose from 196 to 343 ps, with a 2u rail device to 226 ps; it is 197 ps (latch bench, tt).
xmm1 m    ckb  q1   dvdd sg13_lv_pmos w=2u    l=0.13u ng=1
xmm2 q1   selb q3   dvdd sg13_lv_pmos w=1u    l=0.13u ng=1
xmm9 q3   ckm  dvdd dvdd sg13_lv_pmos w=4u    l=0.13u ng=1
xmm3 mb   ckb  q2   dvdd sg13_lv_pmos w=2u    l=0.13u ng=1
xmm4 q2   sel  q4   dvdd sg13_lv_pmos w=1u    l=0.13u ng=1
xmm10 q4  ckm  dvdd dvdd sg13_lv_pmos w=4u    l=0.13u ng=1

* cross pull-down, 42 uA (281 uA/um at L 0.3u, nmos tt table), and keeper; at L 0.13u the
* written node sat near 0.6 V for 50 ps before the pair regenerated
xmm5 m    mb   dvss dvss sg13_lv_nmos w=0.15u l=0.3u  ng=1
xmm6 mb   m    dvss dvss sg13_lv_nmos w=0.15u l=0.3u  ng=1
xmm7 m    mb   dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xmm8 mb   m    dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------------------------
* Slave, transparent while ck is low
* ---------------------------------------------------------------------------------------------

* The slave's nodes t and tb carry only the driver's gates, so the clock's charge stays off
* the switches. Written low, so the falling node leads and turns on the rising gate's
* pull-up first. The clocked device sits next to the node: at the rail, a master flip while
* the slave holds would share charge into the held node.
* ck device 0.7u: each edge puts its channel charge on t and tb; on a fast clock edge 0.5u
* gave 31 uV of feedthrough and 240 ps, 1u 53 uV and 220 ps (latch bench, tt); data device 1.5u
xms1 tb   cks  n3   dvss sg13_lv_nmos w=0.7u  l=0.13u ng=1
xms2 n3   m    dvss dvss sg13_lv_nmos w=1.5u  l=0.13u ng=1
xms3 t    cks  n4   dvss sg13_lv_nmos w=0.7u  l=0.13u ng=1
xms4 n4   mb   dvss dvss sg13_lv_nmos w=1.5u  l=0.13u ng=1

* cross pull-up, 43 uA (173 uA/um, pmos tt table), about a quarter of the write stack
xms5 t    tb   dvdd dvdd sg13_lv_pmos w=0.25u l=0.13u ng=1
xms6 tb   t    dvdd dvdd sg13_lv_pmos w=0.25u l=0.13u ng=1

* keeper: holds the low node while ck is high; in a trial without it the clock's kick on t
* and tb reached 135 uV at the output (latch bench)
xms7 t    tb   dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1
xms8 tb   t    dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---------------------------------------------------------------------------------------------
* Switch driver
* ---------------------------------------------------------------------------------------------

* Each gate is pulled up from the slave and pulled down by the other gate. The falling gate
* lets go only once t has risen and the rising gate is near dvdd, so the pair crosses high.
* pull-up 2.5u, 440 uA (pmos tt table), about 25 ps into the switch gate's 8 fF and up to
* 2.3 fF of gate wire. It sets the delay's growth with the wire: at 2u the far latch row ran
* 10.7 ps behind the near row at ss_1v14_85C, and a pull-down of 0.2u took only 0.2 ps off
* that while raising the common-node dip at ff_1v26_m40C from 29 to 35 mV (latch bench).
xmd1 gp   tb   dvdd dvdd sg13_lv_pmos w=2.5u  l=0.13u ng=1
xmd2 gn   t    dvdd dvdd sg13_lv_pmos w=2.5u  l=0.13u ng=1

* Weak pull-down: it sets the crossing and, once the pair has crossed, the falling gate's
* slope, which the current's handover follows. The switch onto the loaded output needs about
* 20 mV more gate than the one onto the light output, so on a slow slope it takes the current
* late. 42 uA (281 uA/um at L 0.3u, nmos tt table) crosses at 1.149 V with a 27 mV dip and
* brought the worst carry near code 0 from 0.42 to 0.32 pV s (carry deck, tt); 31 uA at L 0.5u
* crossed at 1.165 V. A stronger one fights the rising gate (0.3u at L 0.13u crossed at 1.06 V,
* 54 mV dip) and raises the mid-scale carry.
xmd3 gp   gn   dvss dvss sg13_lv_nmos w=0.15u l=0.3u  ng=1
xmd4 gn   gp   dvss dvss sg13_lv_nmos w=0.15u l=0.3u  ng=1

.ends

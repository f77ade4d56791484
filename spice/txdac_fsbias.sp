* =============================================================================================
* txdac_fsbias.sp: full-scale bias loop with trimmed reference resistor
* =============================================================================================

.subckt txdac_fsbias vref trim4 trim3 trim2 trim1 trim0 iref0 iref1 fb fbin avdd avss

* ---------------------------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------------------------

* fbin is the non-inverting input because the second stage inverts.
xop      fbin   vref   gate   avdd   avss   txdac_opamp

* ---------------------------------------------------------------------------------------------
* Second stage and reference resistor
* ---------------------------------------------------------------------------------------------

* gm/ID 6.5, L 2u, pmos tt table. The low gm/ID holds gate near 0.54 V, so the input pair
* keeps its Vsd at ff_1v26_m40C. It runs at Vsd 0.26 V, near the edge of saturation.
xmr      dr     gate   avdd   avdd   sg13_lv_pmos  w=48u   l=2u    ng=4
* gm/ID 15, L 0.5u, pmos tt table; wide for the least Vdsat above the load
xmrc     fb     vcp    dr     avdd   sg13_lv_pmos  w=100u  l=0.5u  ng=8
xres     fb     avss   trim4  trim3  trim2  trim1  trim0  avdd  avss  txdac_trimres

* ---------------------------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------------------------

* 1.0 pF; unity gain near 5 MHz, well below the pole of R_ref at fb
xcc      gate   mid    cap_cmim      w=26u  l=26u
* 7.8k, well above 1/gm of xmr (1.9k), so the zero lies in the left half plane
xrz      mid    fb     avss   rppd   w=1u   l=30u

* ---------------------------------------------------------------------------------------------
* Current copies
* ---------------------------------------------------------------------------------------------

* 1:1 with xmr and xmrc. The cascodes hold every upper drain at the same voltage, so the
* copies match xmr whatever the load voltage, even where the upper devices reach triode.
xmc0     dc0    gate   avdd   avdd   sg13_lv_pmos  w=48u   l=2u    ng=4
xmcc0    iref0  vcp    dc0    avdd   sg13_lv_pmos  w=100u  l=0.5u  ng=8
* copy 1 is four times wider: iref1 carries 376 uA into the stiffer vcas replica
xmc1     dc1    gate   avdd   avdd   sg13_lv_pmos  w=192u  l=2u    ng=16
xmcc1    iref1  vcp    dc1    avdd   sg13_lv_pmos  w=400u  l=0.5u  ng=32

* ---------------------------------------------------------------------------------------------
* Cascode gate
* ---------------------------------------------------------------------------------------------

* A replica of the cascodes hangs 0.27 V of rppd drop below avdd, so the upper drains sit
* 0.27 V below avdd at tt. Resistor bias keeps vcp alive from power-up, independent of the loop.
* 49k, the 0.27 V drop at 5.5 uA
xrc      avdd   sc     avss   rppd   w=0.5u  l=96u
* xmrc's current density at 1/17 of its current; body on avdd as in the cascodes
xmcr     vcp    vcp    sc     avdd   sg13_lv_pmos  w=6u    l=0.5u  ng=1
* 80k, sets 5.5 uA with vcp near 0.44 V
xrd      vcp    avss   avss   rppd   w=0.5u  l=157u

* ---------------------------------------------------------------------------------------------
* Wire loads, estimates
* ---------------------------------------------------------------------------------------------

cwg      gate   avss   30f
cwf      fb     avss   30f
cwi0     iref0  avss   30f
cwi1     iref1  avss   30f
.ends

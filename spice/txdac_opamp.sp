* =============================================================================================
* txdac_opamp.sp: first stage of the full-scale bias loop
* =============================================================================================

.subckt txdac_opamp inp inn out avdd avss

* ---------------------------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------------------------

* The tail current comes from a resistor, not from a self-biased loop, so the stage has no
* zero-current state and needs no start-up circuit. Its corner spread moves only the bandwidth.
* 152k for 4.9 uA with the diode's 0.44 V at tt
xrb      nb     avss   avss   rppd          w=0.5u  l=299u
* gm/ID 14, L 2u, pmos tt table
xmb      nb     nb     avdd   avdd  sg13_lv_pmos  w=16u   l=2u  ng=2
* 2x the diode, 9.8 uA; gm/ID 14 keeps Vdsat at 0.15 V under the pair
xmt      tail   nb     avdd   avdd  sg13_lv_pmos  w=32u   l=2u  ng=4
* 2.5 uA for the cascode gate
xmcb     ncas   nb     avdd   avdd  sg13_lv_pmos  w=8u    l=2u  ng=1
* narrow diode, 0.66 V at tt: Vgs of xm3c plus 0.33 V under it
xmnb     ncas   ncas   avss   avss  sg13_lv_nmos  w=0.3u  l=4u  ng=1

* ---------------------------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------------------------

* Bodies on avdd: body effect lifts the tail node by about 60 mV, which keeps xm2 saturated
* at ff_1v26_m40C, where out sits highest against the tail.
* gm/ID 17, L 2u, pmos tt table; L 2u for low gds against the cascoded load
xm1      d1     inp    tail   avdd  sg13_lv_pmos  w=32u   l=2u  ng=4
xm2      out    inn    tail   avdd  sg13_lv_pmos  w=32u   l=2u  ng=4

* ---------------------------------------------------------------------------------------------
* Cascoded mirror load
* ---------------------------------------------------------------------------------------------

* The cascodes hold both lower drains at the same voltage, so the output level against d1
* causes no offset and the stage gain is set by the pair alone.
* gm/ID 8, L 2u, nmos tt table; strong inversion leaves room for the cascode above it,
* short L keeps the mirror pole well above the loop's unity gain
xm3      s3     d1     avss   avss  sg13_lv_nmos  w=1u    l=2u  ng=1
xm4      s4     d1     avss   avss  sg13_lv_nmos  w=1u    l=2u  ng=1
* gm/ID 18, L 1u, nmos tt table; weak inversion for the least Vdsat
xm3c     d1     ncas   s3     avss  sg13_lv_nmos  w=6u    l=1u  ng=1
xm4c     out    ncas   s4     avss  sg13_lv_nmos  w=6u    l=1u  ng=1

* ---------------------------------------------------------------------------------------------
* Wire loads, estimates
* ---------------------------------------------------------------------------------------------

cwt      tail   avss   5f
cwd      d1     avss   5f
cwo      out    avss   10f
.ends

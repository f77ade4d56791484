* =============================================================================================
* txdac_trimres.sp: trimmed rppd reference resistor, five weighted branches
* =============================================================================================

.subckt txdac_trimres top bot trim4 trim3 trim2 trim1 trim0 avdd avss
* avdd is not used inside; it keeps the pin list of the bias blocks

* ---------------------------------------------------------------------------------------------
* Fixed branch
* ---------------------------------------------------------------------------------------------

* Branches add conductance, so every code step adds the same current (1.3 % of code 16).
* Lengths take the kit's width offset (w + 0.012u in the body) and 35 ohm*um per end.
* Fixed part 5.366k: 0.792 of the code-16 conductance
xrf      top    bot    avss  rppd  w=2u    l=41.26u

* ---------------------------------------------------------------------------------------------
* Trim branches
* ---------------------------------------------------------------------------------------------

* Branch k is 326.9k / 2^k including its switch; each length is shortened by the switch's
* typical on-resistance, so the residual error is the switch's corner spread alone.
* 20.43k total, widest branch for matching of the code 15 to 16 step
xr4      top    n4     avss  rppd  w=2u    l=157.1u
* 40.87k total
xr3      top    n3     avss  rppd  w=1u    l=158.0u
* 81.73k total
xr2      top    n2     avss  rppd  w=0.5u  l=159.9u
* 163.5k total
xr1      top    n1     avss  rppd  w=0.5u  l=320.1u
* 326.9k total, LSB
xr0      top    n0     avss  rppd  w=0.5u  l=640.5u

* ---------------------------------------------------------------------------------------------
* Branch switches
* ---------------------------------------------------------------------------------------------

* Widths scale with branch conductance, so every switch is 0.4 % of its branch (79 ohm on
* the MSB branch at tt). Switches sit at the bottom so that each gate sees the full trim level.
xm4      n4     trim4  bot    avss  sg13_lv_nmos  w=8u    l=0.13u  ng=2
xm3      n3     trim3  bot    avss  sg13_lv_nmos  w=4u    l=0.13u  ng=1
xm2      n2     trim2  bot    avss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
xm1      n1     trim1  bot    avss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xm0      n0     trim0  bot    avss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ---------------------------------------------------------------------------------------------
* Wire loads, estimates
* ---------------------------------------------------------------------------------------------

cwt      top    avss   20f
.ends

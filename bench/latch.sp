latch: retiming latch and driver on one cell, clocked from a tree row, transitions and holds
* =============================================================================================
* latch.sp: crossing, common-node dip, delay, energy, clock feedthrough
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* ---------------------------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------------------------

* The cell's latch has its own source, so its energy is read alone.
vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vdd_digital}
vtree    dvddt  0      {vdd_digital}

* ---------------------------------------------------------------------------------------------
* Bias: full-scale loop at trim code 16, cascode bias
* ---------------------------------------------------------------------------------------------

vbg      bg     0      0.4
rbg      bg     vref   1k
xfsbias  vref   dvddt  0      0      0      0      iref0  iref1  fb     fb     avdd   0  txdac_fsbias
xcasbias iref0  iref1  vbn    vcas   avdd   0      txdac_casbias

* ---------------------------------------------------------------------------------------------
* Clock: tree input through 50 Ohm, cell under test at the far end of row 0
* ---------------------------------------------------------------------------------------------

* 500 MHz at the tree input, rising at 0.5 ns + k * 2 ns
vclk     clks   0      pulse(0 {vdd_digital} 0.5n 40p 40p 0.96n 2n)
rclk     clks   clk    50

xtree    clk    ck0    ck1    ck2    ck3    ck4    ck5    ck6    ck7    ck8    ck9    ck10
+ ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28
+ ck29 ck30 ck31 ck32 ck33 ck34 ck35 ck36 ck37 ck38 ck39 ck40 ck41 ck42 ck43 ck44 ck45 ck46
+ ck47 ck48 ck49 ck50 ck51 ck52 ck53 ck54 ck55 ck56 ck57 ck58 ck59 ck60 ck61 ck62 ck63 ck64
+ dvddt  0      txdac_clktree

* The rest of row 0, select inputs held. The other rows carry only their wire, since their
* latches reach this row only through the row drivers' gate-drain capacitance; with all 65
* latches in place, delay and feedthrough moved by under 1 %.
xrow1    0      ck1    gp1    gn1    dvddt  0      txdac_latch
xrow2    dvddt  ck2    gp2    gn2    dvddt  0      txdac_latch
xrow3    0      ck3    gp3    gn3    dvddt  0      txdac_latch
xrow4    dvddt  ck4    gp4    gn4    dvddt  0      txdac_latch
xrow5    0      ck5    gp5    gn5    dvddt  0      txdac_latch
xrow6    dvddt  ck6    gp6    gn6    dvddt  0      txdac_latch
xrow7    0      ck7    gp7    gn7    dvddt  0      txdac_latch

* ---------------------------------------------------------------------------------------------
* Select
* ---------------------------------------------------------------------------------------------

* Launched 0.28 ns after each rising edge at the tree input, as by the decoder's output
* register, through the sel buffer's 1 kOhm. Captured values from the first falling edge:
* 0 0 0 1 0 1 1 1 1 0 0 0 0, so gp rises at capture 3, falls at 4, rises at 5, holds high
* through 8 and low from 9.
vsel     sels   0      pwl(0 0 6.78n 0 6.82n {vdd_digital} 8.78n {vdd_digital} 8.82n 0
+                          10.78n 0 10.82n {vdd_digital} 18.78n {vdd_digital} 18.82n 0)
rsel     sels   sel    1k

* ---------------------------------------------------------------------------------------------
* Cell under test
* ---------------------------------------------------------------------------------------------

xlatch   sel    ck0    gp     gn     dvdd   0      txdac_latch
xswitch  d      gp     gn     outp   outn   0      txdac_switch

* unary cell of the array: four unit sources under one cascode, strap estimate as in the array
xu0      s      vbn    0      0      sg13_lv_nmos  w=15u  l=1.25u ng=2
xu1      s      vbn    0      0      sg13_lv_nmos  w=15u  l=1.25u ng=2
xu2      s      vbn    0      0      sg13_lv_nmos  w=15u  l=1.25u ng=2
xu3      s      vbn    0      0      sg13_lv_nmos  w=15u  l=1.25u ng=2
xcas     d      vcas   s      0      sg13_lv_nmos  w=56u  l=0.5u  ng=8
cs       s      0      4f

* on-chip loads, output bus estimate as in txdac_analog, pads
xload    outp   outn   avdd   0      txdac_load
cbusp    outp   0      150f
cbusn    outn   0      150f
cpadp    outp   0      0.5p
cpadn    outn   0      0.5p

* ---------------------------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------------------------

* Captures are counted from the first falling edge at ck0. Every measure that a later line
* uses starts from a value that a failed measure would leave visible, and is checked.
.control
save v(ck0) v(gp) v(gn) v(d) v(outp) v(outn) v(dvdd) i(vdvdd)
tran 1p 24.6n 0 5p

let supply = -1
meas tran supply find v(dvdd) at=1n
if supply < 0.5
  echo "error: no dvdd"
  quit 1
end
let mid = supply / 2
let gap = v(gp) - v(gn)
let vdiff = v(outn) - v(outp)
let idiff = vdiff / 50

* capture edges at ck0: gp rises at 3, falls at 4; hold edges in high and low holds
let tck1 = -1
let tck2 = -1
let thr = -1
let thf = -1
let tlr = -1
let tlf = -1
let tfr1 = -1
let tfr2 = -1
meas tran tck1 when v(ck0)=$&mid fall=4
meas tran tck2 when v(ck0)=$&mid fall=5
meas tran thr when v(ck0)=$&mid rise=8
meas tran thf when v(ck0)=$&mid fall=8
meas tran tlr when v(ck0)=$&mid rise=12
meas tran tlf when v(ck0)=$&mid fall=12
meas tran tfr1 when v(ck0)=$&mid rise=4
meas tran tfr2 when v(ck0)=$&mid rise=10
if (tck1 < 0) | (tck2 < 0) | (thr < 0) | (thf < 0) | (tlr < 0) | (tlf < 0) | (tfr1 < 0) | (tfr2 < 0)
  echo "error: a clock edge at ck0 is missing"
  quit 1
end

* gp and gn at opposite levels before each transition and in each hold
let before1 = tck1 - 0.4n
let before2 = tck2 - 0.4n
let beforeh = thr - 0.1n
let beforel = tlr - 0.1n
let held1 = 0
let held2 = 0
let heldh = 0
let heldl = 0
meas tran held1 find gap at=$&before1
meas tran held2 find gap at=$&before2
meas tran heldh find gap at=$&beforeh
meas tran heldl find gap at=$&beforel
if (held1 > -0.8 * supply) | (held2 < 0.8 * supply) | (heldh < 0.8 * supply) | (heldl > -0.8 * supply)
  echo "error: gp and gn not at opposite levels before the transitions and holds"
  quit 1
end

* lowest common node over both transitions, and its dip below the held level
let after2 = tck2 + 1.6n
let common_min = -1
let common_held = -1
meas tran common_min min v(d) from=$&before1 to=$&after2
meas tran common_held find v(d) at=$&before1
if (common_min < 0) | (common_held < 0)
  echo "error: common node not measured"
  quit 1
end
let common_dip = 1e3 * (common_held - common_min)

* crossing of gp and gn after each capture edge
let tcross1 = -1
let tcross2 = -1
meas tran tcross1 when gap=0 td=$&tck1 cross=1
meas tran tcross2 when gap=0 td=$&tck2 cross=1
if (tcross1 < tck1) | (tcross2 < tck2) | (tcross1 > tck1 + 1n) | (tcross2 > tck2 + 1n)
  echo "error: gp and gn did not cross within 1 ns of a capture edge"
  quit 1
end
let cross1 = -1
let cross2 = -1
meas tran cross1 find v(gp) at=$&tcross1
meas tran cross2 find v(gp) at=$&tcross2
if (cross1 < 0) | (cross2 < 0)
  echo "error: crossing level not measured"
  quit 1
end
let cross = cross1
if cross2 < cross1
  let cross = cross2
end

* differential current through 50 % of its step, the slower edge
let ibefore1 = 0
let iafter1 = 0
let iafter2 = 0
meas tran ibefore1 find idiff at=$&before1
meas tran iafter1 find idiff at=$&before2
meas tran iafter2 find idiff at=$&after2
if (ibefore1 > -50u) | (iafter1 < 50u) | (iafter2 > -50u)
  echo "error: the differential current did not step"
  quit 1
end
let half1 = (ibefore1 + iafter1) / 2
let half2 = (iafter1 + iafter2) / 2
let tout1 = -1
let tout2 = -1
meas tran tout1 when idiff=$&half1 td=$&tck1 cross=1
meas tran tout2 when idiff=$&half2 td=$&tck2 cross=1
if (tout1 < tck1) | (tout2 < tck2)
  echo "error: the differential current did not cross its midpoint"
  quit 1
end
let delay = tout1 - tck1
if tout2 - tck2 > delay
  let delay = tout2 - tck2
end
let delay = 1e12 * delay

* dvdd energy per period, one transition in each, the cell's clock inverter included
let charge = 1
meas tran charge integ i(vdvdd) from=$&before1 to=$&after2
if charge > 0
  echo "error: latch supply charge not measured"
  quit 1
end
let energy = -1e15 * charge * supply / 2

* Clock feedthrough while sel holds: deviation of the differential output from its level
* 0.1 ns ahead of each clock edge, over 0.7 ns from there. Peak and area of its magnitude
* over both edges of one period, cell on (high hold) and cell off (low hold).
let peak_h = 0
let area_h = 0
let peak_l = 0
let area_l = 0
* high hold, rising edge
let start = thr - 0.1n
let stop = start + 0.7n
let level = 1
meas tran level find vdiff at=$&start
let dev = abs(vdiff - level)
let high = -1
let part = -1
meas tran high max dev from=$&start to=$&stop
meas tran part integ dev from=$&start to=$&stop
if (level > 0.5) | (high < 0) | (part < 0)
  echo "error: feedthrough not measured"
  quit 1
end
if high > peak_h
  let peak_h = high
end
let area_h = area_h + part

* high hold, falling edge
let start = thf - 0.1n
let stop = start + 0.7n
let level = 1
meas tran level find vdiff at=$&start
let dev = abs(vdiff - level)
let high = -1
let part = -1
meas tran high max dev from=$&start to=$&stop
meas tran part integ dev from=$&start to=$&stop
if (level > 0.5) | (high < 0) | (part < 0)
  echo "error: feedthrough not measured"
  quit 1
end
if high > peak_h
  let peak_h = high
end
let area_h = area_h + part

* low hold, rising edge
let start = tlr - 0.1n
let stop = start + 0.7n
let level = 1
meas tran level find vdiff at=$&start
let dev = abs(vdiff - level)
let high = -1
let part = -1
meas tran high max dev from=$&start to=$&stop
meas tran part integ dev from=$&start to=$&stop
if (level > 0.5) | (high < 0) | (part < 0)
  echo "error: feedthrough not measured"
  quit 1
end
if high > peak_l
  let peak_l = high
end
let area_l = area_l + part

* low hold, falling edge
let start = tlf - 0.1n
let stop = start + 0.7n
let level = 1
meas tran level find vdiff at=$&start
let dev = abs(vdiff - level)
let high = -1
let part = -1
meas tran high max dev from=$&start to=$&stop
meas tran part integ dev from=$&start to=$&stop
if (level > 0.5) | (high < 0) | (part < 0)
  echo "error: feedthrough not measured"
  quit 1
end
if high > peak_l
  let peak_l = high
end
let area_l = area_l + part

* The same at the rising edges where the master flips while the slave holds. A share of the
* master's charge into the held switch gate would show here and not in the holds.
let peak_f = 0
* master flips while the slave holds low, rising edge ahead of capture 3
let start = tfr1 - 0.1n
let stop = start + 0.7n
let level = 1
meas tran level find vdiff at=$&start
let dev = abs(vdiff - level)
let high = -1
meas tran high max dev from=$&start to=$&stop
if (level > 0.5) | (high < 0)
  echo "error: flip blip not measured"
  quit 1
end
if high > peak_f
  let peak_f = high
end

* master flips while the slave holds high, rising edge ahead of capture 9
let start = tfr2 - 0.1n
let stop = start + 0.7n
let level = 1
meas tran level find vdiff at=$&start
let dev = abs(vdiff - level)
let high = -1
meas tran high max dev from=$&start to=$&stop
if (level > 0.5) | (high < 0)
  echo "error: flip blip not measured"
  quit 1
end
if high > peak_f
  let peak_f = high
end

let feedthrough = 1e6 * peak_h
let feedthrough_area = 1e15 * area_h
let feedthrough_off = 1e6 * peak_l
let feedthrough_off_area = 1e15 * area_l
let flip = 1e6 * peak_f

echo "common_min_v = $&common_min"
echo "common_dip_mv = $&common_dip"
echo "cross_v = $&cross"
echo "delay_ps = $&delay"
echo "energy_fj = $&energy"
echo "feedthrough_uv = $&feedthrough"
echo "feedthrough_fvs = $&feedthrough_area"
echo "feedthrough_off_uv = $&feedthrough_off"
echo "feedthrough_off_fvs = $&feedthrough_off_area"
echo "flip_uv = $&flip"
.endc

.end

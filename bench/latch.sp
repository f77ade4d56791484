latch: retiming latch and driver at the near and far row's gate wire, on one clock tree leaf
* =============================================================================================
* latch.sp: crossing, common-node dip, delay and its spread, energy, feedthrough, setup and hold
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* The decoder's clock to sel at the Liberty corner of the process (make timing) comes from
* txdac/latchbench.py, which runs this deck; a deck on its own sees no process.
.csparam launch = {clock_to_sel}

* ---------------------------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------------------------

* Each cell's latch has its own source, so its energy is read alone.
vavdd      avdd      0      {vdd}
vdvdd_near dvdd_near 0      {vdd_digital}
vdvdd_far  dvdd_far  0      {vdd_digital}
vtree      dvddt     0      {vdd_digital}

* ---------------------------------------------------------------------------------------------
* Bias: full-scale loop at trim code 16, cascode bias
* ---------------------------------------------------------------------------------------------

vbg      bg     0      0.4
rbg      bg     vref   1k
xfsbias  vref   dvddt  0      0      0      0      iref0  iref1  fb     fb     avdd   0  txdac_fsbias
xcasbias iref0  iref1  vbn    vcas   avdd   0      txdac_casbias

* ---------------------------------------------------------------------------------------------
* Clock: tree input through 50 Ohm, cells under test on column 0's leaf
* ---------------------------------------------------------------------------------------------

* 500 MHz at the tree input, rising at 0.5 ns + k * 2 ns. The high time is the shortest that
* clk may have, 45 % of the period, so every capture edge comes 0.1 ns before half a period.
vclk     clks   0      pulse(0 {vdd_digital} 0.5n 40p 40p 0.86n 2n)
rclk     clks   clk    50

xtree    clk    ck0    ck1    ck2    ck3    ck4    ck5    ck6    ck7    ck8    ck9    ck10
+ ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28
+ ck29 ck30 ck31 ck32 ck33 ck34 ck35 ck36 ck37 ck38 ck39 ck40 ck41 ck42 ck43 ck44 ck45 ck46
+ ck47 ck48 ck49 ck50 ck51 ck52 ck53 ck54 ck55 ck56 ck57 ck58 ck59 ck60 ck61 ck62 ck63 ck64
+ dvddt  0      txdac_clktree

* Column 0's leaf driver feeds cells 0, 16, 31 and 47 in the near row and 8, 24, 39 and 55
* in the far row. The near cell (ck0), the far cell (ck8) and the setup latch (ck24) sit on it,
* and its other latches hold their select inputs. The other leaves carry only their wire and
* dummy, since their latches reach this leaf only through the tree's shared drivers.
xleaf16  0      ck16   gp16   gn16   dvddt  0      txdac_latch
xleaf31  dvddt  ck31   gp31   gn31   dvddt  0      txdac_latch
xleaf39  0      ck39   gp39   gn39   dvddt  0      txdac_latch
xleaf47  dvddt  ck47   gp47   gn47   dvddt  0      txdac_latch
xleaf55  0      ck55   gp55   gn55   dvddt  0      txdac_latch

* ---------------------------------------------------------------------------------------------
* Select
* ---------------------------------------------------------------------------------------------

* Launched at the corner's clock to sel after the 50 % point of each rising edge at the clock
* source (0.52 ns + k * 2 ns), as d_cosim launches the decoder's sel, with 40 ps edges and the
* sel buffer's 1 kOhm. Captured values from the first falling edge: 0 0 0 1 0 1 1 1 1 0 0 0 0,
* so gp rises at capture 3, falls at 4, rises at 5, holds high through 8 and low from 9.
vsel     sels   0      pwl(0 0 {6.52n + clock_to_sel} 0 {6.56n + clock_to_sel} {vdd_digital}
+                          {8.52n + clock_to_sel} {vdd_digital} {8.56n + clock_to_sel} 0
+                          {10.52n + clock_to_sel} 0 {10.56n + clock_to_sel} {vdd_digital}
+                          {18.52n + clock_to_sel} {vdd_digital} {18.56n + clock_to_sel} 0)
rsel_near sels  sel_near 1k
rsel_far  sels  sel_far  1k

* sel wires of cells 0 and 8 (txdac/floorplan.py): Metal5 0.3 um at 117.9 aF/um down from the
* decoder's pin, 18.0 um to the near row and 2.0 um to the far row, and a short Metal4 jog
csel_near sel_near 0   2.122f
csel_far  sel_far  0   0.239f

* ---------------------------------------------------------------------------------------------
* Cells under test: the floorplan's shortest and longest gate wire
* ---------------------------------------------------------------------------------------------

* Gate wires gp and gn in Metal3, 0.2 um wide and 1.0 um from each other: 104.6 aF/um from the
* kit's Magic extraction (area 11.994 aF/um2 x 0.2 um, perimeter 2 x 31.352 aF/um, sidewall
* 37.679 aF/um over the 0.955 um gap), all of it to ground here.
* near row: 6.0 um, 0.627 fF
xlatch_near  sel_near   ck0        gp_near    gn_near    dvdd_near  0          txdac_latch
cwgp_near    gp_near    0          0.627f
cwgn_near    gn_near    0          0.627f
xswitch_near d_near     gp_near    gn_near    outp_near  outn_near  0          txdac_switch

* far row: 22.0 um, 2.300 fF
xlatch_far   sel_far    ck8        gp_far     gn_far     dvdd_far   0          txdac_latch
cwgp_far     gp_far     0          2.300f
cwgn_far     gn_far     0          2.300f
xswitch_far  d_far      gp_far     gn_far     outp_far   outn_far   0          txdac_switch

* unary cell of the array under each: four unit sources under one cascode, strap estimate as in
* the array
xu0_near     s_near     vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu1_near     s_near     vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu2_near     s_near     vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu3_near     s_near     vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xcas_near    d_near     vcas       s_near     0          sg13_lv_nmos  w=56u   l=0.5u  ng=8
cs_near      s_near     0          4f

xu0_far      s_far      vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu1_far      s_far      vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu2_far      s_far      vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu3_far      s_far      vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xcas_far     d_far      vcas       s_far      0          sg13_lv_nmos  w=56u   l=0.5u  ng=8
cs_far       s_far      0          4f

* on-chip loads, pads, and the output bus from the row's first switch to the loads:
* TopMetal1 5 um wide, 1.64 um apart, 148.8 um, 27.51 fF each (txdac/floorplan.py)
xload_near   outp_near  outn_near  avdd       0          txdac_load
cbusp_near   outp_near  0          27.51f
cbusn_near   outn_near  0          27.51f
cpadp_near   outp_near  0          0.5p
cpadn_near   outn_near  0          0.5p

xload_far    outp_far   outn_far   avdd       0          txdac_load
cbusp_far    outp_far   0          27.51f
cbusn_far    outn_far   0          27.51f
cpadp_far    outp_far   0          0.5p
cpadn_far    outn_far   0          0.5p

* ---------------------------------------------------------------------------------------------
* Setup latch: far-row cell whose sel edge the setup search moves
* ---------------------------------------------------------------------------------------------

* Launched like the decoder's sel at the first rising edge, high for one capture and low for
* the next. The search moves its delay alone. Cell 24's sel wire, 2.1 um (txdac/floorplan.py).
vsel_setup   sels_setup 0          pulse(0 {vdd_digital} {0.52n + clock_to_sel} 40p 40p 1.96n 4n)
rsel_setup   sels_setup sel_setup  1k
csel_setup   sel_setup  0          0.242f

xlatch_setup sel_setup  ck24       gp_setup   gn_setup   dvddt      0          txdac_latch
cwgp_setup   gp_setup   0          2.300f
cwgn_setup   gn_setup   0          2.300f
xswitch_setup d_setup   gp_setup   gn_setup   outp_setup outn_setup 0          txdac_switch
xu0_setup    s_setup    vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu1_setup    s_setup    vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu2_setup    s_setup    vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xu3_setup    s_setup    vbn        0          0          sg13_lv_nmos  w=15u   l=1.25u ng=2
xcas_setup   d_setup    vcas       s_setup    0          sg13_lv_nmos  w=56u   l=0.5u  ng=8
cs_setup     s_setup    0          4f
xload_setup  outp_setup outn_setup avdd       0          txdac_load

* The master holds while ck is low at the operating point, so the setup latch is started low
* (m and gp low) and every search run captures its first new value at ck24's first fall.
.ic v(xlatch_setup.m)=0 v(xlatch_setup.mb)={vdd_digital} v(gp_setup)=0 v(gn_setup)={vdd_digital}

* ---------------------------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------------------------

* Captures are counted from the first falling edge at the cell's ck. Every measure that a later
* line uses starts from a value that a failed measure would leave visible, and is checked.
.control
save v(clk) v(ck0) v(ck8) v(ck24) v(sels) v(dvdd_near)
save v(sel_near) v(gp_near) v(gn_near) v(d_near) v(outp_near) v(outn_near) i(vdvdd_near)
save v(sel_far) v(gp_far) v(gn_far) v(d_far) v(outp_far) v(outn_far) i(vdvdd_far)
save v(sels_setup) v(sel_setup) v(gp_setup) v(gn_setup)
tran 1p 24.6n 0 5p
set main = $curplot

let supply = -1
meas tran supply find v(dvdd_near) at=1n
if supply < 0.5
  echo "error: no dvdd"
  quit 1
end
let mid = supply / 2

* launching rising edge at the tree input and the sel source's launch for capture 3
let tclk = -1
let tsrc = -1
meas tran tclk when v(clk)=$&mid rise=4
meas tran tsrc when v(sels)=$&mid rise=1
if (tclk < 6.5n) | (tsrc < tclk)
  echo "error: launching edge or sel launch not found"
  quit 1
end
let launched = tsrc - 20p - 6.52n
if abs(launched - launch) > 1p
  echo "error: sel not launched at the corner's clock to sel"
  quit 1
end

* high time of the launching period at the tree input
let tclk_fall = -1
meas tran tclk_fall when v(clk)=$&mid fall=4
if tclk_fall < tclk
  echo "error: the launching period's falling edge not found"
  quit 1
end
let high_time = 1e12 * (tclk_fall - tclk)
if abs(high_time - 900) > 5
  echo "error: the clock's high time is not 45 % of the period"
  quit 1
end

let ck_near = v(ck0)
let ck_far = v(ck8)

* ---------------------------------------------------------------------------------------------
* Each cell under test
* ---------------------------------------------------------------------------------------------

foreach cell near far
  let ck = ck_$cell
  let gap = v(gp_$cell) - v(gn_$cell)
  let vdiff = v(outn_$cell) - v(outp_$cell)
  let idiff = vdiff / 50

  * capture edges: gp rises at 3, falls at 4; hold edges in high and low holds
  let tck1 = -1
  let tck2 = -1
  let thr = -1
  let thf = -1
  let tlr = -1
  let tlf = -1
  let tfr1 = -1
  let tfr2 = -1
  meas tran tck1 when ck=$&mid fall=4
  meas tran tck2 when ck=$&mid fall=5
  meas tran thr when ck=$&mid rise=8
  meas tran thf when ck=$&mid fall=8
  meas tran tlr when ck=$&mid rise=12
  meas tran tlf when ck=$&mid fall=12
  meas tran tfr1 when ck=$&mid rise=4
  meas tran tfr2 when ck=$&mid rise=10
  if (tck1 < 0) | (tck2 < 0) | (thr < 0) | (thf < 0) | (tlr < 0) | (tlf < 0) | (tfr1 < 0) | (tfr2 < 0)
    echo "error: a clock edge of the $cell cell is missing"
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
    echo "error: gp and gn of the $cell cell not at opposite levels before the transitions and holds"
    quit 1
  end

  * lowest common node over both transitions, and its dip below the held level
  let after2 = tck2 + 1.6n
  let common_min = -1
  let common_held = -1
  meas tran common_min min v(d_$cell) from=$&before1 to=$&after2
  meas tran common_held find v(d_$cell) at=$&before1
  if (common_min < 0) | (common_held < 0)
    echo "error: common node of the $cell cell not measured"
    quit 1
  end
  let common_dip = 1e3 * (common_held - common_min)

  * crossing of gp and gn after each capture edge
  let tcross1 = -1
  let tcross2 = -1
  meas tran tcross1 when gap=0 td=$&tck1 cross=1
  meas tran tcross2 when gap=0 td=$&tck2 cross=1
  if (tcross1 < tck1) | (tcross2 < tck2) | (tcross1 > tck1 + 1n) | (tcross2 > tck2 + 1n)
    echo "error: gp and gn of the $cell cell did not cross within 1 ns of a capture edge"
    quit 1
  end
  let cross1 = -1
  let cross2 = -1
  meas tran cross1 find v(gp_$cell) at=$&tcross1
  meas tran cross2 find v(gp_$cell) at=$&tcross2
  if (cross1 < 0) | (cross2 < 0)
    echo "error: crossing level of the $cell cell not measured"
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
    echo "error: the differential current of the $cell cell did not step"
    quit 1
  end
  let half1 = (ibefore1 + iafter1) / 2
  let half2 = (iafter1 + iafter2) / 2
  let tout1 = -1
  let tout2 = -1
  meas tran tout1 when idiff=$&half1 td=$&tck1 cross=1
  meas tran tout2 when idiff=$&half2 td=$&tck2 cross=1
  if (tout1 < tck1) | (tout2 < tck2)
    echo "error: the differential current of the $cell cell did not cross its midpoint"
    quit 1
  end
  let delay = tout1 - tck1
  if tout2 - tck2 > delay
    let delay = tout2 - tck2
  end

  * dvdd energy per period, one transition in each, the cell's clock inverter included
  let charge = 1
  meas tran charge integ i(vdvdd_$cell) from=$&before1 to=$&after2
  if charge > 0
    echo "error: supply charge of the $cell cell not measured"
    quit 1
  end
  let energy = -1e15 * charge * supply / 2

  * Clock feedthrough while sel holds: deviation of the differential output from its level
  * 0.1 ns ahead of each clock edge, over 0.7 ns from there. Peak and area of its magnitude
  * over both edges of one period, cell on (high hold) and cell off (low hold).
  let peak_h = 0
  let area_h = 0
  foreach edge thr thf
    let start = $edge - 0.1n
    let stop = start + 0.7n
    let level = 1
    meas tran level find vdiff at=$&start
    let dev = abs(vdiff - level)
    let high = -1
    let part = -1
    meas tran high max dev from=$&start to=$&stop
    meas tran part integ dev from=$&start to=$&stop
    if (level > 0.5) | (high < 0) | (part < 0)
      echo "error: feedthrough of the $cell cell not measured"
      quit 1
    end
    if high > peak_h
      let peak_h = high
    end
    let area_h = area_h + part
  end

  let peak_l = 0
  let area_l = 0
  foreach edge tlr tlf
    let start = $edge - 0.1n
    let stop = start + 0.7n
    let level = 1
    meas tran level find vdiff at=$&start
    let dev = abs(vdiff - level)
    let high = -1
    let part = -1
    meas tran high max dev from=$&start to=$&stop
    meas tran part integ dev from=$&start to=$&stop
    if (level > 0.5) | (high < 0) | (part < 0)
      echo "error: feedthrough of the $cell cell not measured"
      quit 1
    end
    if high > peak_l
      let peak_l = high
    end
    let area_l = area_l + part
  end

  * The same at the rising edges where the master flips while the slave holds (low ahead of
  * capture 3, high ahead of capture 9). A share of the master's charge into the held switch
  * gate would show here and not in the holds.
  let peak_f = 0
  foreach edge tfr1 tfr2
    let start = $edge - 0.1n
    let stop = start + 0.7n
    let level = 1
    meas tran level find vdiff at=$&start
    let dev = abs(vdiff - level)
    let high = -1
    meas tran high max dev from=$&start to=$&stop
    if (level > 0.5) | (high < 0)
      echo "error: flip blip of the $cell cell not measured"
      quit 1
    end
    if high > peak_f
      let peak_f = high
    end
  end

  * sel at the latch's pin for capture 3
  let tpin = -1
  meas tran tpin when v(sel_$cell)=$&mid rise=1
  if (tpin < tsrc) | (tpin > tck1)
    echo "error: sel of the $cell cell did not arrive ahead of capture 3"
    quit 1
  end

  let common_min_$cell = common_min
  let common_dip_$cell = common_dip
  let cross_$cell = cross
  let delay_$cell = 1e12 * delay
  let energy_$cell = energy
  let feedthrough_$cell = 1e6 * peak_h
  let feedthrough_area_$cell = 1e15 * area_h
  let feedthrough_off_$cell = 1e6 * peak_l
  let feedthrough_off_area_$cell = 1e15 * area_l
  let flip_$cell = 1e6 * peak_f
  let capture_$cell = 1e12 * (tck1 - tclk)
  let line_$cell = 1e12 * (tpin - (tsrc - 20p))
end

* the worse of the two cells: the larger of a and b is (a + b + |a - b|) / 2, the smaller
* (a + b - |a - b|) / 2
let common_min = (common_min_near + common_min_far - abs(common_min_near - common_min_far)) / 2
let common_dip = (common_dip_near + common_dip_far + abs(common_dip_near - common_dip_far)) / 2
let cross = (cross_near + cross_far - abs(cross_near - cross_far)) / 2
let delay = (delay_near + delay_far + abs(delay_near - delay_far)) / 2
let delay_spread = abs(delay_far - delay_near)
let energy = (energy_near + energy_far + abs(energy_near - energy_far)) / 2
let feedthrough = (feedthrough_near + feedthrough_far + abs(feedthrough_near - feedthrough_far)) / 2
let feedthrough_area = (feedthrough_area_near + feedthrough_area_far + abs(feedthrough_area_near - feedthrough_area_far)) / 2
let feedthrough_off = (feedthrough_off_near + feedthrough_off_far + abs(feedthrough_off_near - feedthrough_off_far)) / 2
let feedthrough_off_area = (feedthrough_off_area_near + feedthrough_off_area_far + abs(feedthrough_off_area_near - feedthrough_off_area_far)) / 2
let flip = (flip_near + flip_far + abs(flip_near - flip_far)) / 2
let capture = (capture_near + capture_far - abs(capture_near - capture_far)) / 2
let line = (line_near + line_far + abs(line_near - line_far)) / 2

* ---------------------------------------------------------------------------------------------
* Setup time
* ---------------------------------------------------------------------------------------------

* The setup time is the smallest lead of sel (50 % at the latch's sel pin, rising) over the
* capture edge (50 % at ck24, falling) at which the latch captures the new value (gp above gn
* at twice the early delay after the edge, where the run ends) with its delay (capture edge
* to the crossing of gp and gn) at most 10 % over the delay with an early sel. The early sel
* is the decoder's own launch, read here at the setup latch's first capture. The search
* halves the bracket between the early sel's lead, which passes by definition, and a lead of
* -100 ps nine times. The figure is the smallest lead that passed, at most the printed
* resolution above the true one.
let ck_s = v(ck24)
let gap_s = v(gp_setup) - v(gn_setup)
let trise_s = -1
let tck_s = -1
let tpin_s = -1
meas tran trise_s when ck_s=$&mid rise=1
meas tran tck_s when ck_s=$&mid fall=1
meas tran tpin_s when v(sel_setup)=$&mid rise=1
if (trise_s < 0) | (tck_s < trise_s) | (tpin_s < 0) | (tpin_s > tck_s)
  echo "error: early sel or first capture edge of the setup latch not found"
  quit 1
end
let before_s = trise_s - 50p
let held_s = 0
meas tran held_s find gap_s at=$&before_s
if held_s > -0.8 * supply
  echo "error: the setup latch did not start from its set state"
  quit 1
end
let tcross_s = -1
meas tran tcross_s when gap_s=0 td=$&tck_s cross=1
if (tcross_s < tck_s) | (tcross_s > tck_s + 1n)
  echo "error: the setup latch did not capture the early sel"
  quit 1
end
let delay_early = tcross_s - tck_s
let line_s = tpin_s - (0.52n + launch)
let stop_s = tck_s + 2 * delay_early
let check_s = stop_s - 1p
let lead_pass = tck_s - tpin_s
let lead_fail = -100p
let failed = 0
let trial = 0
set mid_text = "$&mid"
set supply_text = "$&supply"
set delay_text = "$&delay_early"
set check_text = "$&check_s"

while trial < 9
  let lead = (lead_pass + lead_fail) / 2
  let td_s = tck_s - lead - line_s
  alter @vsel_setup[pulse] = [ 0 $&supply $&td_s 40p 40p 1.96n 4n ]
  tran 1p $&stop_s 0 5p

  * in the run's own plot
  let t_rise = -1
  let t_ck = -1
  let t_pin = -1
  meas tran t_rise when v(ck24)=$mid_text rise=1
  meas tran t_ck when v(ck24)=$mid_text fall=1
  meas tran t_pin when v(sel_setup)=$mid_text rise=1
  if (t_rise < 0) | (t_ck < t_rise) | (t_pin < 0)
    echo "error: a search run lost its capture edge or sel"
    quit 1
  end
  let gap_t = v(gp_setup) - v(gn_setup)
  let before_t = t_rise - 50p
  let held_t = 0
  meas tran held_t find gap_t at=$&before_t
  if held_t > -0.8 * $supply_text
    echo "error: a search run did not start from the set state"
    quit 1
  end
  let final_t = -10
  meas tran final_t find gap_t at=$check_text
  if final_t < -2 * $supply_text
    echo "error: a search run's end state not measured"
    quit 1
  end
  let delay_t = 1
  if final_t > 0
    let tcross_t = -1
    meas tran tcross_t when gap_t=0 td=$&t_ck cross=1
    if tcross_t < t_ck
      echo "error: a search run captured without a crossing of gp and gn"
      quit 1
    end
    let delay_t = tcross_t - t_ck
  end
  let passed_t = delay_t <= 1.1 * $delay_text
  let lead_t = t_ck - t_pin
  set lead_text = "$&lead_t"
  set passed_text = "$&passed_t"
  set search = $curplot
  setplot $main
  destroy $search

  let lead_t = $lead_text
  if $passed_text
    let lead_pass = lead_t
  else
    let lead_fail = lead_t
    let failed = failed + 1
  end
  let trial = trial + 1
end
if failed = 0
  echo "error: no search run failed, so the bracket holds no setup time"
  quit 1
end
let setup = 1e12 * lead_pass
let setup_resolution = 1e12 * (lead_pass - lead_fail)

* ---------------------------------------------------------------------------------------------
* Hold time
* ---------------------------------------------------------------------------------------------

* The hold time is the shortest time after the capture edge (50 % at ck24, falling) for which
* sel (50 % at the latch's sel pin) must stay high, after rising 0.7 ns ahead of the edge, so
* that the latch still captures the high value with its delay at most 10 % over the delay with
* an early sel. A negative figure lets sel fall that long ahead of the edge. The search checks
* that a fall 300 ps after the edge passes, then halves the bracket between it and a fall
* 500 ps ahead of the edge nine times.
let hold_pass = 300p
let hold_fail = -500p
let failed = 0
let trial = 0
* sel's edges reach its pin the sel line after its source starts them (line_s)
let td_s = tck_s - 0.7n - line_s
* each run lasts past the latest fall, and is judged at the setup search's point
let stop_h = tck_s + 400p
if stop_s > stop_h
  let stop_h = stop_s
end
while trial < 10
  if trial = 0
    let hold = hold_pass
  else
    let hold = (hold_pass + hold_fail) / 2
  end
  let width_s = 0.7n + hold - 40p
  alter @vsel_setup[pulse] = [ 0 $&supply $&td_s 40p 40p $&width_s 4n ]
  tran 1p $&stop_h 0 5p

  let t_ck = -1
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(ck24)=$mid_text rise=1
  meas tran t_ck when v(ck24)=$mid_text fall=1
  meas tran t_fall when v(sel_setup)=$mid_text fall=1
  if (t_rise < 0) | (t_ck < t_rise) | (t_fall < 0)
    echo "error: a hold run lost its capture edge or sel"
    quit 1
  end
  let gap_t = v(gp_setup) - v(gn_setup)
  let final_t = -10
  meas tran final_t find gap_t at=$check_text
  if final_t < -2 * $supply_text
    echo "error: a hold run's end state not measured"
    quit 1
  end
  let delay_t = 1
  if final_t > 0
    let tcross_t = -1
    meas tran tcross_t when gap_t=0 td=$&t_ck cross=1
    if tcross_t < t_ck
      echo "error: a hold run captured without a crossing of gp and gn"
      quit 1
    end
    let delay_t = tcross_t - t_ck
  end
  let passed_t = delay_t <= 1.1 * $delay_text
  let hold_t = t_fall - t_ck
  set hold_text = "$&hold_t"
  set passed_text = "$&passed_t"
  set search = $curplot
  setplot $main
  destroy $search

  let hold_t = $hold_text
  if trial = 0
    if $passed_text = 0
      echo "error: sel held 300 ps past the capture edge did not pass"
      quit 1
    end
  end
  if $passed_text
    let hold_pass = hold_t
  else
    let hold_fail = hold_t
    let failed = failed + 1
  end
  let trial = trial + 1
end
if failed = 0
  echo "error: no hold run failed, so the bracket holds no hold time"
  quit 1
end
let hold = 1e12 * hold_pass
let hold_resolution = 1e12 * (hold_pass - hold_fail)

* Capture edge after the launching edge, less clock to sel, the sel line, the setup time and
* clk's 20 ps of peak jitter, which may shorten the high time further
let clock_to_sel = 1e12 * launch
let jitter = 20
let slack = capture - clock_to_sel - line - setup - jitter

echo "common_min_v = $&common_min"
echo "common_dip_mv = $&common_dip"
echo "cross_v = $&cross"
echo "delay_ps = $&delay"
echo "delay_near_ps = $&delay_near"
echo "delay_far_ps = $&delay_far"
echo "delay_spread_ps = $&delay_spread"
echo "energy_fj = $&energy"
echo "feedthrough_uv = $&feedthrough"
echo "feedthrough_fvs = $&feedthrough_area"
echo "feedthrough_off_uv = $&feedthrough_off"
echo "feedthrough_off_fvs = $&feedthrough_off_area"
echo "flip_uv = $&flip"
echo "clock_high_ps = $&high_time"
echo "jitter_ps = $&jitter"
echo "clock_to_sel_ps = $&clock_to_sel"
echo "capture_ps = $&capture"
echo "sel_line_ps = $&line"
echo "setup_ps = $&setup"
echo "setup_resolution_ps = $&setup_resolution"
echo "hold_ps = $&hold"
echo "hold_resolution_ps = $&hold_resolution"
echo "sel_slack_ps = $&slack"
.endc

.end

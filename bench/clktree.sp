clktree: clock tree into 65 latches with static select inputs
* =============================================================================================
* clktree.sp: skew, insertion delay, edges and power of the clock tree
* =============================================================================================

* ---------------------------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------------------------

* The latches run from their own source, so the tree's power is read alone.
vtree    dvdd   0      {vdd_digital}
vlatch   dvddl  0      {vdd_digital}

* ---------------------------------------------------------------------------------------------
* Clock
* ---------------------------------------------------------------------------------------------

* 500 MHz, falling edges at 1.5 ns + k * 2 ns, through 50 Ohm
vclk     clks   0      pulse(0 {vdd_digital} 0.5n 40p 40p 0.96n 2n)
rclk     clks   clk    50

* ---------------------------------------------------------------------------------------------
* Tree and its load
* ---------------------------------------------------------------------------------------------

xtree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18
+ ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 ck32 ck33 ck34 ck35 ck36
+ ck37 ck38 ck39 ck40 ck41 ck42 ck43 ck44 ck45 ck46 ck47 ck48 ck49 ck50 ck51 ck52 ck53 ck54
+ ck55 ck56 ck57 ck58 ck59 ck60 ck61 ck62 ck63 ck64 dvdd 0 txdac_clktree

* select inputs held static, alternately high and low
xlatch0  dvddl  ck0    gp0    gn0    dvddl  0      txdac_latch
xlatch1  0      ck1    gp1    gn1    dvddl  0      txdac_latch
xlatch2  dvddl  ck2    gp2    gn2    dvddl  0      txdac_latch
xlatch3  0      ck3    gp3    gn3    dvddl  0      txdac_latch
xlatch4  dvddl  ck4    gp4    gn4    dvddl  0      txdac_latch
xlatch5  0      ck5    gp5    gn5    dvddl  0      txdac_latch
xlatch6  dvddl  ck6    gp6    gn6    dvddl  0      txdac_latch
xlatch7  0      ck7    gp7    gn7    dvddl  0      txdac_latch
xlatch8  dvddl  ck8    gp8    gn8    dvddl  0      txdac_latch
xlatch9  0      ck9    gp9    gn9    dvddl  0      txdac_latch
xlatch10 dvddl  ck10   gp10   gn10   dvddl  0      txdac_latch
xlatch11 0      ck11   gp11   gn11   dvddl  0      txdac_latch
xlatch12 dvddl  ck12   gp12   gn12   dvddl  0      txdac_latch
xlatch13 0      ck13   gp13   gn13   dvddl  0      txdac_latch
xlatch14 dvddl  ck14   gp14   gn14   dvddl  0      txdac_latch
xlatch15 0      ck15   gp15   gn15   dvddl  0      txdac_latch
xlatch16 dvddl  ck16   gp16   gn16   dvddl  0      txdac_latch
xlatch17 0      ck17   gp17   gn17   dvddl  0      txdac_latch
xlatch18 dvddl  ck18   gp18   gn18   dvddl  0      txdac_latch
xlatch19 0      ck19   gp19   gn19   dvddl  0      txdac_latch
xlatch20 dvddl  ck20   gp20   gn20   dvddl  0      txdac_latch
xlatch21 0      ck21   gp21   gn21   dvddl  0      txdac_latch
xlatch22 dvddl  ck22   gp22   gn22   dvddl  0      txdac_latch
xlatch23 0      ck23   gp23   gn23   dvddl  0      txdac_latch
xlatch24 dvddl  ck24   gp24   gn24   dvddl  0      txdac_latch
xlatch25 0      ck25   gp25   gn25   dvddl  0      txdac_latch
xlatch26 dvddl  ck26   gp26   gn26   dvddl  0      txdac_latch
xlatch27 0      ck27   gp27   gn27   dvddl  0      txdac_latch
xlatch28 dvddl  ck28   gp28   gn28   dvddl  0      txdac_latch
xlatch29 0      ck29   gp29   gn29   dvddl  0      txdac_latch
xlatch30 dvddl  ck30   gp30   gn30   dvddl  0      txdac_latch
xlatch31 0      ck31   gp31   gn31   dvddl  0      txdac_latch
xlatch32 dvddl  ck32   gp32   gn32   dvddl  0      txdac_latch
xlatch33 0      ck33   gp33   gn33   dvddl  0      txdac_latch
xlatch34 dvddl  ck34   gp34   gn34   dvddl  0      txdac_latch
xlatch35 0      ck35   gp35   gn35   dvddl  0      txdac_latch
xlatch36 dvddl  ck36   gp36   gn36   dvddl  0      txdac_latch
xlatch37 0      ck37   gp37   gn37   dvddl  0      txdac_latch
xlatch38 dvddl  ck38   gp38   gn38   dvddl  0      txdac_latch
xlatch39 0      ck39   gp39   gn39   dvddl  0      txdac_latch
xlatch40 dvddl  ck40   gp40   gn40   dvddl  0      txdac_latch
xlatch41 0      ck41   gp41   gn41   dvddl  0      txdac_latch
xlatch42 dvddl  ck42   gp42   gn42   dvddl  0      txdac_latch
xlatch43 0      ck43   gp43   gn43   dvddl  0      txdac_latch
xlatch44 dvddl  ck44   gp44   gn44   dvddl  0      txdac_latch
xlatch45 0      ck45   gp45   gn45   dvddl  0      txdac_latch
xlatch46 dvddl  ck46   gp46   gn46   dvddl  0      txdac_latch
xlatch47 0      ck47   gp47   gn47   dvddl  0      txdac_latch
xlatch48 dvddl  ck48   gp48   gn48   dvddl  0      txdac_latch
xlatch49 0      ck49   gp49   gn49   dvddl  0      txdac_latch
xlatch50 dvddl  ck50   gp50   gn50   dvddl  0      txdac_latch
xlatch51 0      ck51   gp51   gn51   dvddl  0      txdac_latch
xlatch52 dvddl  ck52   gp52   gn52   dvddl  0      txdac_latch
xlatch53 0      ck53   gp53   gn53   dvddl  0      txdac_latch
xlatch54 dvddl  ck54   gp54   gn54   dvddl  0      txdac_latch
xlatch55 0      ck55   gp55   gn55   dvddl  0      txdac_latch
xlatch56 dvddl  ck56   gp56   gn56   dvddl  0      txdac_latch
xlatch57 0      ck57   gp57   gn57   dvddl  0      txdac_latch
xlatch58 dvddl  ck58   gp58   gn58   dvddl  0      txdac_latch
xlatch59 0      ck59   gp59   gn59   dvddl  0      txdac_latch
xlatch60 dvddl  ck60   gp60   gn60   dvddl  0      txdac_latch
xlatch61 0      ck61   gp61   gn61   dvddl  0      txdac_latch
xlatch62 dvddl  ck62   gp62   gn62   dvddl  0      txdac_latch
xlatch63 0      ck63   gp63   gn63   dvddl  0      txdac_latch
xlatch64 dvddl  ck64   gp64   gn64   dvddl  0      txdac_latch

* ---------------------------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------------------------

* Arrivals are the falling edges at 50 % in the second period, the latches' capture edge,
* and insertion is the latest of them after the falling edge at clk. Edges are the worst
* 20-80 % time of either direction over all 65 latch inputs. The per-input measures stay
* out of the log and start from values that a failed measure would leave visible.
.control
save v(clk) v(dvdd) i(vtree) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8)
+ v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15) v(ck16) v(ck17) v(ck18) v(ck19)
+ v(ck20) v(ck21) v(ck22) v(ck23) v(ck24) v(ck25) v(ck26) v(ck27) v(ck28) v(ck29) v(ck30)
+ v(ck31) v(ck32) v(ck33) v(ck34) v(ck35) v(ck36) v(ck37) v(ck38) v(ck39) v(ck40) v(ck41)
+ v(ck42) v(ck43) v(ck44) v(ck45) v(ck46) v(ck47) v(ck48) v(ck49) v(ck50) v(ck51) v(ck52)
+ v(ck53) v(ck54) v(ck55) v(ck56) v(ck57) v(ck58) v(ck59) v(ck60) v(ck61) v(ck62) v(ck63)
+ v(ck64)
tran 2p 6.6n

meas tran supply find v(dvdd) at=2n
let low = 0.2 * supply
let mid = 0.5 * supply
let high = 0.8 * supply
meas tran tclk when v(clk)=$&mid fall=2

let first = 1
let last = 0
let edge = 0
foreach node ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17
+ ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 ck32 ck33 ck34 ck35
+ ck36 ck37 ck38 ck39 ck40 ck41 ck42 ck43 ck44 ck45 ck46 ck47 ck48 ck49 ck50 ck51 ck52 ck53
+ ck54 ck55 ck56 ck57 ck58 ck59 ck60 ck61 ck62 ck63 ck64
  let tarrive = -1
  let fall80 = 0
  let fall20 = 1
  let rise20 = 0
  let rise80 = 1
  meas tran tarrive when v($node)=$&mid td=$&tclk fall=1 > /dev/null
  meas tran fall80 when v($node)=$&high td=$&tclk fall=1 > /dev/null
  meas tran fall20 when v($node)=$&low td=$&tclk fall=1 > /dev/null
  meas tran rise20 when v($node)=$&low td=$&tclk rise=1 > /dev/null
  meas tran rise80 when v($node)=$&high td=$&tclk rise=1 > /dev/null
  let arrival = tarrive - tclk
  if arrival < first
    let first = arrival
  end
  if arrival > last
    let last = arrival
  end
  if fall20 - fall80 > edge
    let edge = fall20 - fall80
  end
  if rise80 - rise20 > edge
    let edge = rise80 - rise20
  end
end

if first < 0
  echo "error: a ck input never fell"
  quit 1
end
if edge > 1n
  echo "error: a ck input has no full edge"
  quit 1
end

* tree power over two whole periods
meas tran charge integ i(vtree) from=2.5n to=6.5n
let skew = 1e12 * (last - first)
let insertion = 1e12 * last
let edge = 1e12 * edge
let power = -1e6 * charge * supply / 4n

echo "skew_ps = $&skew"
echo "insertion_ps = $&insertion"
echo "edge_ps = $&edge"
echo "power_uw = $&power"
.endc

.end

latch: retiming latch and driver on one switch pair, data toggling every period
* =============================================================================================
* latch.sp: crossing, common-node dip, delay and energy of one cell
* =============================================================================================

* ---------------------------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------------------------

vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vdd_digital}

* ---------------------------------------------------------------------------------------------
* Clock and select
* ---------------------------------------------------------------------------------------------

* 500 MHz, falling edges at 1.5 ns + k * 2 ns, through 50 Ohm
vck      cks    0      pulse(0 {vdd_digital} 0.5n 40p 40p 0.96n 2n)
rck      cks    ck     50

* sel launched about 0.1 ns after ck rises, through a kit buffer's 1 kOhm; sel is high
* at the falling edges with even k
vsel     sels   0      pulse(0 {vdd_digital} 0.6n 40p 40p 1.96n 4n)
rsel     sels   sel    1k

* ---------------------------------------------------------------------------------------------
* Cell under test
* ---------------------------------------------------------------------------------------------

xlatch   sel    ck     gp     gn     dvdd   0      txdac_latch
xswitch  d      gp     gn     outp   outn   0      txdac_switch

* loads
rloadp   avdd   outp   50
rloadn   avdd   outn   50

* Cascode stand-in: the array's unary cascode on an ideal sink. The capacitor stands for
* the four unit-source drains and their strap (estimate). vcas puts s near 0.28 V, with
* Vgs about 0.38 V at 2.35 uA/um (gm/ID 16, L 0.5u, nmos tt table).
xcas     d      vcas   s      0      sg13_lv_nmos w=40u l=0.5u ng=8
vcas     vcas   0      0.65
cs       s      0      30f
isink    s      0      94.1u

* ---------------------------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------------------------

* Two transitions after four settling periods: gp rises at the edge near 9.52 ns and falls
* at the edge near 11.52 ns.
.control
save v(ck) v(gp) v(gn) v(d) v(outp) v(outn) v(dvdd) i(vdvdd)
tran 1p 13.6n

meas tran supply find v(dvdd) at=9.4n
let mid = supply / 2
let gap = v(gp) - v(gn)
let idiff = (v(outn) - v(outp)) / 50

* gp and gn at opposite levels before each edge: low, then high
meas tran held1 find gap at=9.4n
meas tran held2 find gap at=11.4n
if (held1 > -0.8 * supply) | (held2 < 0.8 * supply)
  echo "error: gp and gn not at opposite levels before the capture edges"
  quit 1
end

* lowest common node over both transitions, and its dip below the held level
meas tran common_min min v(d) from=9.4n to=13.4n
meas tran common_held find v(d) at=9.4n
let common_dip = 1e3 * (common_held - common_min)

* crossing of gp and gn after each capture edge
meas tran tck1 when v(ck)=$&mid fall=5
meas tran tck2 when v(ck)=$&mid fall=6
meas tran tcross1 when gap=0 td=$&tck1 cross=1
meas tran tcross2 when gap=0 td=$&tck2 cross=1
meas tran cross1 find v(gp) at=$&tcross1
meas tran cross2 find v(gp) at=$&tcross2
let cross = cross1
if cross2 < cross1
  let cross = cross2
end

* differential current through 50 % of its step, the slower edge
meas tran ibefore1 find idiff at=9.4n
meas tran iafter1 find idiff at=11.4n
meas tran iafter2 find idiff at=13.4n
let half1 = (ibefore1 + iafter1) / 2
let half2 = (iafter1 + iafter2) / 2
meas tran tout1 when idiff=$&half1 td=$&tck1 cross=1
meas tran tout2 when idiff=$&half2 td=$&tck2 cross=1
let delay = tout1 - tck1
if tout2 - tck2 > delay
  let delay = tout2 - tck2
end
let delay = 1e12 * delay

* dvdd energy per period, one transition in each
meas tran charge integ i(vdvdd) from=9.4n to=13.4n
let energy = -1e15 * charge * supply / 2

echo "common_min_v = $&common_min"
echo "common_dip_mv = $&common_dip"
echo "cross_v = $&cross"
echo "delay_ps = $&delay"
echo "energy_fj = $&energy"
.endc

.end

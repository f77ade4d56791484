slice: one latch, driver and switch pair held at a set output level
* =============================================================================================
* slice.sp: clock feedthrough and transition of one slice at the full-scale output levels
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* Output levels of the whole array: the other 64 slices are two lumped pairs, one steered to
* each output, with ideal sinks for the rest of the 6.0 mA full scale, so the loads sit where
* codes 0, 127 and 255 put them. Code 255 steers the rest into outp (0.9 V at tt), code 0 into
* outn. Each cell's kick adds in the whole circuit, so 65 of them give the feedthrough at codes
* 0 and 255.
.param code = 255
.param rest = {6m - 94.12u}
.param rest_p = {code > 127 ? rest : (code < 127 ? 1u : rest / 2)}
.param rest_n = {code < 127 ? rest : (code > 127 ? 1u : rest / 2)}

* sel of the slice under test: held (step = 0) or stepped at the capture at 5.5 ns (step = 1)
.param held = {code > 127 ? 1 : 0}
.param step = 0
.csparam stepped = {step}

* ---------------------------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------------------------

vavdd    avdd   0      {vdd}
vdvdd    dvdd   0      {vdd_digital}

* ---------------------------------------------------------------------------------------------
* Bias: full-scale loop at trim code 16, cascode bias
* ---------------------------------------------------------------------------------------------

vbg      bg     0      0.4
rbg      bg     vref   1k
xfsbias  vref   dvdd   0      0      0      0      iref0  iref1  fb     fb     avdd   0  txdac_fsbias
xcasbias iref0  iref1  vbn    vcas   avdd   0      txdac_casbias

* ---------------------------------------------------------------------------------------------
* Clock and select
* ---------------------------------------------------------------------------------------------

* tree leaf edges, 40 ps 10 to 90 %; capture (falling) edges at 1.5 ns + k * 2 ns
vck      ck     0      pulse(0 {vdd_digital} 0.5n 50p 50p 0.95n 2n)

* sel ahead of the capture at 5.5 ns moves only where step = 1
.param first = {held * vdd_digital}
.param second = {(step > 0 ? 1 - held : held) * vdd_digital}
vsel     sels   0      pwl(0 {first} 4.4n {first} 4.44n {second})
rsel     sels   sel    1k
csel     sel    0      2.1f

* ---------------------------------------------------------------------------------------------
* Slice under test: far row's gate wire
* ---------------------------------------------------------------------------------------------

xlatch   sel    ck     gp     gn     dvdd   0      txdac_latch
cwgp     gp     0      2.300f
cwgn     gn     0      2.300f
xswitch  d      gp     gn     outp   outn   0      txdac_switch

* unary cell of the array: four unit sources under one cascode, strap estimate as in the array
xu0      s      vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xu1      s      vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xu2      s      vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xu3      s      vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xcas     d      vcas   s      0      sg13_lv_nmos  w=56u   l=0.5u  ng=8
cs       s      0      4f

* ---------------------------------------------------------------------------------------------
* The rest of the array, loads and output bus
* ---------------------------------------------------------------------------------------------

* 32 slices' switch pairs a side, static gates, ideal sinks in place of their cascodes
xrestpp  outp   dvdd   dp     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
xrestpn  outn   0      dp     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
irestp   dp     0      {rest_p}
xrestnp  outp   0      dn     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
xrestnn  outn   dvdd   dn     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
irestn   dn     0      {rest_n}

* on-chip loads, output bus (txdac_analog) and pads
xload    outp   outn   avdd   0      txdac_load
cbusp    outp   0      27.51f
cbusn    outn   0      27.51f
cpadp    outp   0      0.5p
cpadn    outn   0      0.5p

* ---------------------------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------------------------

.control
save v(d) v(outp) v(outn)
tran 1p 8.5n 0 5p
let vdiff = v(outn) - v(outp)

* Clock feedthrough of the held cell: peak deviation of the differential output from its level
* 0.1 ns ahead of each clock edge, over 0.8 ns from there. Where sel steps, only the rising edge
* ahead of the step is read, since the step's settling runs past the next edges.
let peak = 0
set edges = ( 4.5n 5.5n 6.5n 7.5n )
if stepped > 0
  set edges = ( 4.5n )
end
foreach edge $edges
  let start = $edge - 0.1n
  let stop = start + 0.8n
  let level = 10
  let high = -1
  meas tran level find vdiff at=$&start
  let dev = abs(vdiff - level)
  meas tran high max dev from=$&start to=$&stop
  if (abs(level) > 1) | (high < 0)
    echo "error: feedthrough at $edge not measured"
    quit 1
  end
  if high > peak
    let peak = high
  end
end

* common node at the capture edge: its level 0.1 ns ahead and its lowest point over 1 ns
let held = -1
let lowest = -1
meas tran held find v(d) at=5.4n
meas tran lowest min v(d) from=5.4n to=6.4n
if (held < 0) | (lowest < 0)
  echo "error: common node not measured"
  quit 1
end

* output levels at the end
let outp_end = -1
let outn_end = -1
meas tran outp_end find v(outp) at=8.4n
meas tran outn_end find v(outn) at=8.4n
if (outp_end < 0) | (outn_end < 0)
  echo "error: output levels not measured"
  quit 1
end

let feedthrough = 1e6 * peak
let dip = 1e3 * (held - lowest)
echo "feedthrough_uv = $&feedthrough"
echo "common_dip_mv = $&dip"
echo "outp_v = $&outp_end"
echo "outn_v = $&outn_end"
.endc

.end

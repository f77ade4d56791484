carry: one LSB-to-unary carry on transistors at a set output level
* =============================================================================================
* carry.sp: unary and binary slices of one carry, with each cell's current and common node
* =============================================================================================

.include ../spice/txdac_fsbias.sp

* Lower code of the carry (3, 127 or 251). The other 62 unary cells are two lumped pairs, one
* steered to each output, with ideal sinks, so the loads sit where the carry puts them.
.param carry = 3
.param unary = 94.12u
.param rest_p = {max((carry - 3) / 4 * unary, 1u)}
.param rest_n = {max((62 - (carry - 3) / 4) * unary, 1u)}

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

* the carry up at the capture at 5.5 ns and down at 7.5 ns
vselu    selus  0      pwl(0 0 4.4n 0 4.44n {vdd_digital} 6.4n {vdd_digital} 6.44n 0)
vselb    selbs  0      pwl(0 {vdd_digital} 4.4n {vdd_digital} 4.44n 0 6.4n 0 6.44n {vdd_digital})
rselu    selus  selu   1k
cselu    selu   0      2.1f
rselb    selbs  selb   1k
cselb    selb   0      2.1f

* ---------------------------------------------------------------------------------------------
* Slices under test: far row's gate wire, drains through 0 V sources
* ---------------------------------------------------------------------------------------------

xlatchu  selu   ck     gpu    gnu    dvdd   0      txdac_latch
cwgpu    gpu    0      2.300f
cwgnu    gnu    0      2.300f
xswitchu du     gpu    gnu    opu    onu    0      txdac_switch
vopu     outp   opu    0
vonu     outn   onu    0
cwdu     du     0      0.195f
xuu0     su     vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xuu1     su     vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xuu2     su     vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xuu3     su     vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xcu      du     vcas   su     0      sg13_lv_nmos  w=56u   l=0.5u  ng=8

xlatch0  selb   ck     gp0    gn0    dvdd   0      txdac_latch
cwgp0    gp0    0      2.300f
cwgn0    gn0    0      2.300f
xswitch0 d0     gp0    gn0    op0    on0    0      txdac_switch
vop0     outp   op0    0
von0     outn   on0    0
cwd0     d0     0      0.195f
xu00     s0     vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xc0      d0     vcas   s0     0      sg13_lv_nmos  w=14u   l=0.5u  ng=2

xlatch1  selb   ck     gp1    gn1    dvdd   0      txdac_latch
cwgp1    gp1    0      2.300f
cwgn1    gn1    0      2.300f
xswitch1 d1     gp1    gn1    op1    on1    0      txdac_switch
vop1     outp   op1    0
von1     outn   on1    0
cwd1     d1     0      0.195f
xu10     s1     vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xu11     s1     vbn    0      0      sg13_lv_nmos  w=15u   l=1.25u ng=2
xc1      d1     vcas   s1     0      sg13_lv_nmos  w=28u   l=0.5u  ng=4

* ---------------------------------------------------------------------------------------------
* The rest of the array, loads and output bus
* ---------------------------------------------------------------------------------------------

xrestpp  outp   dvdd   dp     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
xrestpn  outn   0      dp     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
irestp   dp     0      {rest_p}
xrestnp  outp   0      dn     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
xrestnn  outn   dvdd   dn     0      sg13_lv_nmos  w=256u  l=0.13u ng=64
irestn   dn     0      {rest_n}

xload    outp   outn   avdd   0      txdac_load
cbusp    outp   0      27.51f
cbusn    outn   0      27.51f
cpadp    outp   0      0.5p
cpadn    outn   0      0.5p

* ---------------------------------------------------------------------------------------------
* Waveforms
* ---------------------------------------------------------------------------------------------

* Each pair's drain currents are taken through its 0 V sources, so they hold the switches'
* Cgd charge as well as the channel's.
.control
save v(outp) v(outn) v(du) v(d0) v(d1) i(vopu) i(vonu) i(vop0) i(von0) i(vop1) i(von1)
tran 1p 9.6n 0 5p
wrdata carry.txt v(outp) v(outn) v(du) v(d0) v(d1) i(vopu) i(vonu) i(vop0) i(von0) i(vop1) i(von1)
.endc

.end

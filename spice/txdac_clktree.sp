* =============================================================================================
* txdac_clktree.sp: clock buffer chain, spine and row drivers to 65 latches
* =============================================================================================

.subckt txdac_clktree clk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15
+ ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 ck32 ck33
+ ck34 ck35 ck36 ck37 ck38 ck39 ck40 ck41 ck42 ck43 ck44 ck45 ck46 ck47 ck48 ck49 ck50 ck51
+ ck52 ck53 ck54 ck55 ck56 ck57 ck58 ck59 ck60 ck61 ck62 ck63 ck64 dvdd dvss

* ---------------------------------------------------------------------------------------------
* Input chain
* ---------------------------------------------------------------------------------------------

* five table inverters at fanout 1, about 26 ps each (inv_delay tt table), set most of the
* insertion delay; the chain is common to every latch, so it adds no skew
xc1n   c1     clk    dvss  dvss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xc1p   c1     clk    dvdd  dvdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xc2n   c2     c1     dvss  dvss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xc2p   c2     c1     dvdd  dvdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xc3n   c3     c2     dvss  dvss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xc3p   c3     c2     dvdd  dvdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xc4n   c4     c3     dvss  dvss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xc4p   c4     c3     dvdd  dvdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xc5n   c5     c4     dvss  dvss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
xc5p   c5     c4     dvdd  dvdd  sg13_lv_pmos w=1u    l=0.13u ng=1

* taper at fanout 3 into the spine driver
xc6n   c6     c5     dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xc6p   c6     c5     dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
xc7n   c7     c6     dvss  dvss  sg13_lv_nmos w=2.5u  l=0.13u ng=1
xc7p   c7     c6     dvdd  dvdd  sg13_lv_pmos w=5u    l=0.13u ng=1
xc8n   c8     c7     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xc8p   c8     c7     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4

* spine driver, fanout 2.7 into the eight row drivers plus the spine wire
xsn    spine  c8     dvss  dvss  sg13_lv_nmos w=24u   l=0.13u ng=12
xsp    spine  c8     dvdd  dvdd  sg13_lv_pmos w=48u   l=0.13u ng=12

* ---------------------------------------------------------------------------------------------
* Spine
* ---------------------------------------------------------------------------------------------

* Vertical strap along the array's centre line, fed between rows 3 and 4 and tapped at each
* row. Segments are one 15 um site pitch: 5 Ohm and 3 fF (estimates).
rws3   spine  s3     2.5
rws4   spine  s4     2.5
rws2   s3     s2     5
rws1   s2     s1     5
rws0   s1     s0     5
rws5   s4     s5     5
rws6   s5     s6     5
rws7   s6     s7     5
cws0   s0     dvss   3f
cws1   s1     dvss   3f
cws2   s2     dvss   3f
cws3   s3     dvss   3f
cws4   s4     dvss   3f
cws5   s5     dvss   3f
cws6   s6     dvss   3f
cws7   s7     dvss   3f

* ---------------------------------------------------------------------------------------------
* Rows
* ---------------------------------------------------------------------------------------------

* Each row driver sits on the spine between columns 3 and 4 and feeds its row both ways,
* 5 Ohm and 3 fF per site pitch (estimates). Row 3 also carries both binary cells at
* site (3,3), so every other row takes one dummy ck load there to match it. ck0 to ck62
* follow the unary slots in raster order with site (3,3) left out; ck63 and ck64 are the
* binary cells at (3,3). Wire resistances are plain resistors because the sign-off
* netlister does not accept the kit's Rparasitic.
* Row driver: about 115 fF of row (nine 10 fF ck inputs and the wire) at 42 ps 20-80 % edges.

* row 0
xr0n   row0   s0     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr0p   row0   s0     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw0c3  row0   ck3    2.5
rw0c4  row0   ck4    2.5
rw0c2  ck3    ck2    5
rw0c1  ck2    ck1    5
rw0c0  ck1    ck0    5
rw0c5  ck4    ck5    5
rw0c6  ck5    ck6    5
rw0c7  ck6    ck7    5
cw0c0  ck0    dvss   3f
cw0c1  ck1    dvss   3f
cw0c2  ck2    dvss   3f
cw0c3  ck3    dvss   3f
cw0c4  ck4    dvss   3f
cw0c5  ck5    dvss   3f
cw0c6  ck6    dvss   3f
cw0c7  ck7    dvss   3f
* dummy ck load: gates of one latch's ck pin, its local clock inverter
xd0n   dvss   ck3    dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xd0p   dvdd   ck3    dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1

* row 1
xr1n   row1   s1     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr1p   row1   s1     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw1c3  row1   ck11   2.5
rw1c4  row1   ck12   2.5
rw1c2  ck11   ck10   5
rw1c1  ck10   ck9    5
rw1c0  ck9    ck8    5
rw1c5  ck12   ck13   5
rw1c6  ck13   ck14   5
rw1c7  ck14   ck15   5
cw1c0  ck8    dvss   3f
cw1c1  ck9    dvss   3f
cw1c2  ck10   dvss   3f
cw1c3  ck11   dvss   3f
cw1c4  ck12   dvss   3f
cw1c5  ck13   dvss   3f
cw1c6  ck14   dvss   3f
cw1c7  ck15   dvss   3f
* dummy ck load: gates of one latch's ck pin, its local clock inverter
xd1n   dvss   ck11   dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xd1p   dvdd   ck11   dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1

* row 2
xr2n   row2   s2     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr2p   row2   s2     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw2c3  row2   ck19   2.5
rw2c4  row2   ck20   2.5
rw2c2  ck19   ck18   5
rw2c1  ck18   ck17   5
rw2c0  ck17   ck16   5
rw2c5  ck20   ck21   5
rw2c6  ck21   ck22   5
rw2c7  ck22   ck23   5
cw2c0  ck16   dvss   3f
cw2c1  ck17   dvss   3f
cw2c2  ck18   dvss   3f
cw2c3  ck19   dvss   3f
cw2c4  ck20   dvss   3f
cw2c5  ck21   dvss   3f
cw2c6  ck22   dvss   3f
cw2c7  ck23   dvss   3f
* dummy ck load: gates of one latch's ck pin, its local clock inverter
xd2n   dvss   ck19   dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xd2p   dvdd   ck19   dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1

* row 3
xr3n   row3   s3     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr3p   row3   s3     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw3c3  row3   ck63   2.5
rw3c4  row3   ck27   2.5
rw3c2  ck63   ck26   5
rw3c1  ck26   ck25   5
rw3c0  ck25   ck24   5
rw3c5  ck27   ck28   5
rw3c6  ck28   ck29   5
rw3c7  ck29   ck30   5
cw3c0  ck24   dvss   3f
cw3c1  ck25   dvss   3f
cw3c2  ck26   dvss   3f
cw3c3  ck63   dvss   3f
cw3c4  ck27   dvss   3f
cw3c5  ck28   dvss   3f
cw3c6  ck29   dvss   3f
cw3c7  ck30   dvss   3f
* strap between the two binary cells, estimate
rw3b   ck63   ck64   1

* row 4
xr4n   row4   s4     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr4p   row4   s4     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw4c3  row4   ck34   2.5
rw4c4  row4   ck35   2.5
rw4c2  ck34   ck33   5
rw4c1  ck33   ck32   5
rw4c0  ck32   ck31   5
rw4c5  ck35   ck36   5
rw4c6  ck36   ck37   5
rw4c7  ck37   ck38   5
cw4c0  ck31   dvss   3f
cw4c1  ck32   dvss   3f
cw4c2  ck33   dvss   3f
cw4c3  ck34   dvss   3f
cw4c4  ck35   dvss   3f
cw4c5  ck36   dvss   3f
cw4c6  ck37   dvss   3f
cw4c7  ck38   dvss   3f
* dummy ck load: gates of one latch's ck pin, its local clock inverter
xd4n   dvss   ck34   dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xd4p   dvdd   ck34   dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1

* row 5
xr5n   row5   s5     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr5p   row5   s5     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw5c3  row5   ck42   2.5
rw5c4  row5   ck43   2.5
rw5c2  ck42   ck41   5
rw5c1  ck41   ck40   5
rw5c0  ck40   ck39   5
rw5c5  ck43   ck44   5
rw5c6  ck44   ck45   5
rw5c7  ck45   ck46   5
cw5c0  ck39   dvss   3f
cw5c1  ck40   dvss   3f
cw5c2  ck41   dvss   3f
cw5c3  ck42   dvss   3f
cw5c4  ck43   dvss   3f
cw5c5  ck44   dvss   3f
cw5c6  ck45   dvss   3f
cw5c7  ck46   dvss   3f
* dummy ck load: gates of one latch's ck pin, its local clock inverter
xd5n   dvss   ck42   dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xd5p   dvdd   ck42   dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1

* row 6
xr6n   row6   s6     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr6p   row6   s6     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw6c3  row6   ck50   2.5
rw6c4  row6   ck51   2.5
rw6c2  ck50   ck49   5
rw6c1  ck49   ck48   5
rw6c0  ck48   ck47   5
rw6c5  ck51   ck52   5
rw6c6  ck52   ck53   5
rw6c7  ck53   ck54   5
cw6c0  ck47   dvss   3f
cw6c1  ck48   dvss   3f
cw6c2  ck49   dvss   3f
cw6c3  ck50   dvss   3f
cw6c4  ck51   dvss   3f
cw6c5  ck52   dvss   3f
cw6c6  ck53   dvss   3f
cw6c7  ck54   dvss   3f
* dummy ck load: gates of one latch's ck pin, its local clock inverter
xd6n   dvss   ck50   dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xd6p   dvdd   ck50   dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1

* row 7
xr7n   row7   s7     dvss  dvss  sg13_lv_nmos w=8u    l=0.13u ng=4
xr7p   row7   s7     dvdd  dvdd  sg13_lv_pmos w=16u   l=0.13u ng=4
rw7c3  row7   ck58   2.5
rw7c4  row7   ck59   2.5
rw7c2  ck58   ck57   5
rw7c1  ck57   ck56   5
rw7c0  ck56   ck55   5
rw7c5  ck59   ck60   5
rw7c6  ck60   ck61   5
rw7c7  ck61   ck62   5
cw7c0  ck55   dvss   3f
cw7c1  ck56   dvss   3f
cw7c2  ck57   dvss   3f
cw7c3  ck58   dvss   3f
cw7c4  ck59   dvss   3f
cw7c5  ck60   dvss   3f
cw7c6  ck61   dvss   3f
cw7c7  ck62   dvss   3f
* dummy ck load: gates of one latch's ck pin, its local clock inverter
xd7n   dvss   ck58   dvss  dvss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
xd7p   dvdd   ck58   dvdd  dvdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
.ends

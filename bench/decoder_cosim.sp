decoder_cosim: txdac_decoder in Icarus through d_cosim, codes 0 255 128 127 1
* =============================================================================================
* decoder_cosim.sp: d_cosim wrapper check against the cell map
* =============================================================================================

* Needs `make cosim` first. d_cosim delays every output by 1 ns unless told otherwise, which
* would land sel on the latches' falling capture edge, so the delay is set to its least value.
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/txdac_decoder_cosim.vvp"]
+                      delay=1p

* ---------------------------------------------------------------------------------------------
* Clock, reset and code
* ---------------------------------------------------------------------------------------------

* 500 MHz, rising edges at 1 ns + k * 2 ns, 40 ps edges through 50 ohm
vclk     clksrc  0       pulse(0 {vdd_digital} 1n 40p 40p 0.96n 2n)
rclk     clksrc  clk     50

* reset released at 4 ns, between edges
vrst     rstsrc  0       pwl(0 0  4n 0  4.04n {vdd_digital})
rrst     rstsrc  rst_n   50

* din changes on falling edges: 255 in reset, then 0 255 128 127 1
vdin7    din7    0       pwl(0 {vdd_digital}  4n {vdd_digital}  4.04n 0  6n 0  6.04n {vdd_digital}
+                            10n {vdd_digital}  10.04n 0)
vdin6    dinmid  0       pwl(0 {vdd_digital}  4n {vdd_digital}  4.04n 0  6n 0  6.04n {vdd_digital}
+                            8n {vdd_digital}  8.04n 0  10n 0  10.04n {vdd_digital}  12n {vdd_digital}
+                            12.04n 0)
vdin0    din0    0       pwl(0 {vdd_digital}  4n {vdd_digital}  4.04n 0  6n 0  6.04n {vdd_digital}
+                            8n {vdd_digital}  8.04n 0  10n 0  10.04n {vdd_digital})

* ---------------------------------------------------------------------------------------------
* Decoder: in = {rst_n, clk, din7 ... din0}, out = sel64 ... sel0
* ---------------------------------------------------------------------------------------------

abridgein  [rst_n clk din7 dinmid dinmid dinmid dinmid dinmid dinmid din0]
+          [drst_n dclk ddin7 ddin6 ddin5 ddin4 ddin3 ddin2 ddin1 ddin0] bridgein
.model bridgein adc_bridge in_low={vdd_digital/2} in_high={vdd_digital/2} rise_delay=10p fall_delay=10p

adecoder   [drst_n dclk ddin7 ddin6 ddin5 ddin4 ddin3 ddin2 ddin1 ddin0]
+          [dsel64 dsel63 dsel62 dsel61 dsel60 dsel59 dsel58 dsel57 dsel56 dsel55 dsel54 dsel53 dsel52
+           dsel51 dsel50 dsel49 dsel48 dsel47 dsel46 dsel45 dsel44 dsel43 dsel42 dsel41 dsel40 dsel39
+           dsel38 dsel37 dsel36 dsel35 dsel34 dsel33 dsel32 dsel31 dsel30 dsel29 dsel28 dsel27 dsel26
+           dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13
+           dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0]
+          decoder

abridgeout [dsel64 dsel63 dsel62 dsel61 dsel60 dsel59 dsel58 dsel57 dsel56 dsel55 dsel54 dsel53 dsel52
+           dsel51 dsel50 dsel49 dsel48 dsel47 dsel46 dsel45 dsel44 dsel43 dsel42 dsel41 dsel40 dsel39
+           dsel38 dsel37 dsel36 dsel35 dsel34 dsel33 dsel32 dsel31 dsel30 dsel29 dsel28 dsel27 dsel26
+           dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13
+           dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0]
+          [sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50
+           sel49 sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35
+           sel34 sel33 sel32 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20
+           sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4
+           sel3 sel2 sel1 sel0]
+          bridgeout
.model bridgeout dac_bridge out_low=0 out_high={vdd_digital} out_undef={vdd_digital/2}
+                t_rise=40p t_fall=40p

* ---------------------------------------------------------------------------------------------
* Checked bits as one word
* ---------------------------------------------------------------------------------------------

* Weights 1 to 64 on the slots of unary indices 0, 30, 31, 32 and 62 (35, 50, 5, 57, 43),
* then sel63 and sel64. Expected words by code: 128 is 7, 0 is 0, 255 is 127, 127 is 99, 1 is 32.
bword    word    0       v = (v(sel35) + 2*v(sel50) + 4*v(sel5) + 8*v(sel57) + 16*v(sel43)
+                             + 32*v(sel63) + 64*v(sel64)) / {vdd_digital}

* ---------------------------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------------------------

* sel shows a code two rising edges after din carries it; each word is read on a falling edge
.control
save word
tran 10p 17n

meas tran word_reset   find v(word) at=2.5n
meas tran word_release find v(word) at=6n
meas tran word_0       find v(word) at=8n
meas tran word_255     find v(word) at=10n
meas tran word_128     find v(word) at=12n
meas tran word_127     find v(word) at=14n
meas tran word_1       find v(word) at=16n

let failures = 0
if abs(word_reset - 7) > 0.5
  let failures = failures + 1
end
if abs(word_release - 7) > 0.5
  let failures = failures + 1
end
if abs(word_0 - 0) > 0.5
  let failures = failures + 1
end
if abs(word_255 - 127) > 0.5
  let failures = failures + 1
end
if abs(word_128 - 7) > 0.5
  let failures = failures + 1
end
if abs(word_127 - 99) > 0.5
  let failures = failures + 1
end
if abs(word_1 - 32) > 0.5
  let failures = failures + 1
end

echo "failures = $&failures"
.endc

.end

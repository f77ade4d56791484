// ============================================================================================
// txdac_decoder_cosim.sv: decoder wrapper for ngspice d_cosim
// ============================================================================================

`timescale 1ps/1ps

// in is {rst_n, clk, din[7:0]}. The Icarus shim of ngspice 45 hangs on a port wider than
// 32 bits, so sel leaves through three ports declared from the top bit down. d_cosim joins
// them in that order, most significant bit first, which gives the node list sel64 ... sel0.
module txdac_decoder_cosim (
  input  logic [9:0]   in,
  output logic [64:33] out_high,
  output logic [32:1]  out_middle,
  output logic [0:0]   out_low
);

  logic [64:0] sel;

  txdac_decoder decoder (
    .clk   (in[8]),
    .rst_n (in[9]),
    .din   (in[7:0]),
    .sel   (sel)
  );

  assign out_high   = sel[64:33];
  assign out_middle = sel[32:1];
  assign out_low    = sel[0:0];

endmodule

// ============================================================================================
// tb_txdac_decoder.sv: self-checking decoder testbench
// ============================================================================================

`timescale 1ps/1ps

module tb_txdac_decoder;

  `include "txdac_cell_map.svh"

  localparam int PERIOD_PS    = 2000;
  localparam int RANDOM_CODES = 4096;
  localparam int SEED         = 20481;
  localparam int SIZE         = 8;
  localparam int BINARY_SITE  = 3 * SIZE + 3;
  // differential step of one code of the ideal set: 2 x 23.53 uA x 50 ohm
  localparam real LSB_VOLTS   = 2.0 * 6.0e-3 / 255 * 50.0;
  localparam real LEVEL_LIMIT = 0.25;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  din   = 8'd0;
  logic [64:0] sel;
  real         outp, outn;

  int failures     = 0;
  int checks       = 0;
  int level_checks = 0;

  txdac_decoder dut (.clk(clk), .rst_n(rst_n), .din(din), .sel(sel));

  // The model input comes as +model_input=FILE (the ideal set, from rtl/rules.mk). The
  // level is read once a period, so the model updates its outputs four times a period.
  txdac_model #(.POINTS(4)) model (.clk(clk), .sel(sel), .outp(outp), .outn(outn));

  always #(PERIOD_PS / 2) clk = ~clk;

  // ------------------------------------------------------------------------------------------
  // Reference from the map
  // ------------------------------------------------------------------------------------------

  function automatic int slot_of(input int index);
    return int'(UNARY_SLOT[index*SLOT_BITS +: SLOT_BITS]);
  endfunction

  // Slots skip the binary site, so slot k is raster site k below it and k + 1 above it
  function automatic int site_of(input int slot);
    return (slot < BINARY_SITE) ? slot : slot + 1;
  endfunction

  function automatic logic [64:0] expected(input logic [7:0] code);
    logic [64:0] bits;
    bits = '0;
    for (int index = 0; index < int'(code[7:2]); index++)
      bits[slot_of(index)] = 1'b1;
    bits[63] = code[0];
    bits[64] = code[1];
    return bits;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL %0t ps: %s", $time, what);
  endtask

  // ------------------------------------------------------------------------------------------
  // Map consistency
  // ------------------------------------------------------------------------------------------

  task automatic check_map();
    bit [62:0] used;
    int        first, second;

    used = '0;
    for (int index = 0; index < UNARY_CELLS; index++) begin
      checks++;
      if (slot_of(index) >= UNARY_CELLS || used[slot_of(index)])
        fail($sformatf("index %0d has slot %0d, out of range or used twice", index, slot_of(index)));
      else
        used[slot_of(index)] = 1'b1;
    end

    // Index 0 is the mirror of the binary site, then mirrored pairs follow
    checks++;
    if (site_of(slot_of(0)) != SIZE * SIZE - 1 - BINARY_SITE)
      fail("index 0 is not the mirror of the binary site");
    for (int index = 1; index < UNARY_CELLS; index += 2) begin
      first  = site_of(slot_of(index));
      second = site_of(slot_of(index + 1));
      checks++;
      if (first + second != SIZE * SIZE - 1)
        fail($sformatf("indices %0d and %0d are not mirrored", index, index + 1));
    end
  endtask

  // ------------------------------------------------------------------------------------------
  // Stimulus and checks
  // ------------------------------------------------------------------------------------------

  // sel follows din by two rising edges. din changes and sel is read on the falling edge.
  logic [7:0] launched;
  logic [7:0] captured;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      launched <= 8'd128;
      captured <= 8'd128;
    end else begin
      launched <= din;
      captured <= launched;
    end

  task automatic apply(input logic [7:0] code);
    @(negedge clk);
    checks++;
    if (sel !== expected(captured))
      fail($sformatf("code %0d: sel %h, expected %h", captured, sel, expected(captured)));
    din = code;
  endtask

  task automatic check_reset_value(input string when);
    checks++;
    if (sel !== expected(8'd128))
      fail($sformatf("%s: sel %h, expected mid-scale %h", when, sel, expected(8'd128)));
  endtask

  // ------------------------------------------------------------------------------------------
  // Output level of the model
  // ------------------------------------------------------------------------------------------

  // The model captures sel on the falling edge, when sel must show the code in `captured`.
  // Half a period later, on the rising edge, its output must sit at that code's ideal level.
  logic [7:0] held;
  bit         held_valid = 1'b0;

  always @(negedge clk) begin
    held       = captured;
    held_valid = 1'b1;
  end

  always @(posedge clk) if (held_valid) begin
    real level, error;
    level = outn - outp;
    error = (level - (held - 127.5) * LSB_VOLTS) / LSB_VOLTS;
    level_checks++;
    if (error > LEVEL_LIMIT || error < -LEVEL_LIMIT)
      fail($sformatf("code %0d: model output %.6f V, %.3f LSB from its ideal level", held, level, error));
  end

  int seed = SEED;

  initial begin
    // The model's step needs femtosecond precision, so %t is set back to picoseconds
    $timeformat(-12, 0, "", 0);
    check_map();

    // Reset with the clock running
    repeat (3) @(negedge clk);
    check_reset_value("in reset");
    rst_n = 1'b1;
    apply(8'd128);
    check_reset_value("first edge after reset");

    // Every code up, every code down, full-scale steps
    for (int code = 0; code < 256; code++) apply(8'(code));
    for (int code = 255; code >= 0; code--) apply(8'(code));
    for (int step = 0; step < 16; step++) apply(step[0] ? 8'd255 : 8'd0);
    for (int step = 0; step < 16; step++) apply(step[0] ? 8'd128 : 8'd127);

    // Random codes
    for (int count = 0; count < RANDOM_CODES; count++) apply(8'($random(seed)));

    // Asynchronous reset between edges
    #(PERIOD_PS / 4);
    rst_n = 1'b0;
    #1;
    check_reset_value("asynchronous reset");
    @(negedge clk);
    rst_n = 1'b1;
    for (int count = 0; count < 8; count++) apply(8'(count * 37));
    repeat (2) apply(8'd0);

    $display("checks = %0d", checks);
    $display("level_checks = %0d", level_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

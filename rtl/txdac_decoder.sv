// ============================================================================================
// txdac_decoder.sv: segmented 6+2 decoder with row-column thermometers
// ============================================================================================

`timescale 1ps/1ps

module txdac_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  din,
  output logic [64:0] sel
);

  `include "txdac_cell_map.svh"

  localparam logic [7:0] MIDSCALE = 8'd128;
  localparam int unsigned LSB_1   = 63;
  localparam int unsigned LSB_2   = 64;

  // ------------------------------------------------------------------------------------------
  // Site map and reset value
  // ------------------------------------------------------------------------------------------

  function automatic logic [6:0] slot_of(input int unsigned index);
    return 7'(UNARY_SLOT[index*SLOT_BITS +: SLOT_BITS]);
  endfunction

  function automatic logic [64:0] select_of(input logic [7:0] code);
    logic [64:0] bits;
    bits = '0;
    for (int unsigned index = 0; index < UNARY_CELLS; index++)
      if (index < 32'(code[7:2]))
        bits[slot_of(index)] = 1'b1;
    bits[LSB_1] = code[0];
    bits[LSB_2] = code[1];
    return bits;
  endfunction

  localparam logic [64:0] SELECT_MIDSCALE = select_of(MIDSCALE);

  // ------------------------------------------------------------------------------------------
  // Input register
  // ------------------------------------------------------------------------------------------

  logic [7:0] code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= MIDSCALE;
    else        code <= din;

  // ------------------------------------------------------------------------------------------
  // Row and column thermometers
  // ------------------------------------------------------------------------------------------

  logic [6:0] row_therm;
  logic [6:0] column_therm;

  for (genvar level = 0; level < 7; level++) begin : therm
    assign row_therm[level]    = code[7:5] > 3'(level);
    assign column_therm[level] = code[4:2] > 3'(level);
  end

  // Row r is full when row_therm[r] is set and partly on when row_therm[r-1] is set
  logic [7:0] row_full;
  logic [7:0] row_open;
  logic [7:0] column_on;

  assign row_full  = {1'b0, row_therm};
  assign row_open  = {row_therm, 1'b1};
  assign column_on = {1'b0, column_therm};

  // ------------------------------------------------------------------------------------------
  // Cell logic and site map
  // ------------------------------------------------------------------------------------------

  logic [62:0] unary;
  logic [64:0] select;

  for (genvar index = 0; index < UNARY_CELLS; index++) begin : unary_cell
    localparam int unsigned ROW    = index / 8;
    localparam int unsigned COLUMN = index % 8;
    localparam int unsigned SLOT   = 32'(slot_of(index));

    assign unary[index] = row_full[ROW] | (row_open[ROW] & column_on[COLUMN]);
    assign select[SLOT] = unary[index];
  end

  assign select[LSB_1] = code[0];
  assign select[LSB_2] = code[1];

  // ------------------------------------------------------------------------------------------
  // Output register, clocked one thermometer row at a time
  // ------------------------------------------------------------------------------------------

  // A sine moves consecutive unary indices, so most thermometer rows (index / 8) hold from one
  // code to the next. A row's registers are clocked unless the row is full both before and
  // after the edge, or empty both before and after. Its bits are a thermometer of the column,
  // so its last bit set means full and its first bit clear means empty.
  logic [7:0] row_enable;
  logic [7:0] row_clk;

  for (genvar row = 0; row < 8; row++) begin : row_gate
    localparam int unsigned FIRST      = row * 8;
    localparam int unsigned LAST       = row == 7 ? UNARY_CELLS - 1 : row * 8 + 7;
    localparam int unsigned FIRST_SLOT = 32'(slot_of(FIRST));
    localparam int unsigned LAST_SLOT  = 32'(slot_of(LAST));

    assign row_enable[row] = !((sel[LAST_SLOT] & unary[LAST]) | (!sel[FIRST_SLOT] & !unary[FIRST]));

    txdac_clock_gate gate (.clk(clk), .enable(row_enable[row]), .gated(row_clk[row]));
  end

  // The flow must place one sg13g2_buf_2 on each sel bit to drive the wire to the latch row.
  for (genvar index = 0; index < UNARY_CELLS; index++) begin : unary_register
    localparam int unsigned SLOT = 32'(slot_of(index));

    always_ff @(posedge row_clk[index / 8] or negedge rst_n)
      if (!rst_n) sel[SLOT] <= SELECT_MIDSCALE[SLOT];
      else        sel[SLOT] <= select[SLOT];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sel[LSB_2:LSB_1] <= SELECT_MIDSCALE[LSB_2:LSB_1];
    else        sel[LSB_2:LSB_1] <= select[LSB_2:LSB_1];

endmodule

// ============================================================================================
// Clock gate: the kit's integrated cell in synthesis, its function in simulation
// ============================================================================================

module txdac_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  // The gate's own output is too weak for a row's registers, which the cell map spreads
  // across the block, so a buffer drives them.
  logic gate_output;

  sg13g2_lgcp_1 icg    (.CLK(clk), .GATE(enable), .GCLK(gate_output));
  sg13g2_buf_8  driver (.A(gate_output), .X(gated));
`else
  // latch open while clk is low, so gated has no glitch
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated = clk & enable_latched;
`endif

endmodule

// ============================================================================================
// tb_txdac_model.sv: code record through the decoder into the model
// ============================================================================================

`timescale 1ps/1ps

module tb_txdac_model;

  `include "txdac_cell_map.svh"

  localparam int PERIOD_PS     = 2000;
  localparam int FIRST_EDGE_PS = 1000;
  localparam int MOST_CODES    = 1 << 16;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  din;
  logic [64:0] decoded;
  logic [64:0] raster;
  logic [64:0] chosen;
  logic [64:0] sel;
  real         outp, outn;

  logic [7:0]  codes [MOST_CODES];
  int          code_count;
  int          periods;
  int          reset_periods = 1;
  bit          raster_order;
  real         launch_ps = 0.0;

  // ------------------------------------------------------------------------------------------
  // Decoder, raster reference and model
  // ------------------------------------------------------------------------------------------

  txdac_decoder decoder (.clk(clk), .rst_n(rst_n), .din(din), .sel(decoded));

  // Unary cells in raster slot order, registered twice like the decoder
  function automatic logic [64:0] raster_select(input logic [7:0] code);
    logic [64:0] bits;
    bits = '0;
    for (int slot = 0; slot < UNARY_CELLS; slot++)
      bits[slot] = slot < int'(code[7:2]);
    bits[63] = code[0];
    bits[64] = code[1];
    return bits;
  endfunction

  logic [7:0] raster_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      raster_code <= 8'd128;
      raster      <= raster_select(8'd128);
    end else begin
      raster_code <= din;
      raster      <= raster_select(raster_code);
    end

  // sel reaches the latches launch_ps after the register's edge, as the routed decoder's
  // clock to sel
  assign chosen = raster_order ? raster : decoded;

  always @(chosen)
    sel <= #(launch_ps) chosen;

  txdac_model model (.clk(clk), .sel(sel), .outp(outp), .outn(outn));

  // ------------------------------------------------------------------------------------------
  // Code record
  // ------------------------------------------------------------------------------------------

  function automatic int hex_code(input string word);
    int value;
    int digit;
    if (word.len() < 1 || word.len() > 2)
      return -1;
    value = 0;
    for (int position = 0; position < word.len(); position++) begin
      if (word[position] >= "0" && word[position] <= "9")      digit = word[position] - "0";
      else if (word[position] >= "a" && word[position] <= "f") digit = word[position] - "a" + 10;
      else if (word[position] >= "A" && word[position] <= "F") digit = word[position] - "A" + 10;
      else return -1;
      value = 16 * value + digit;
    end
    return value;
  endfunction

  // One code a line in hex
  task automatic read_codes(input string path);
    int    file;
    int    line_number;
    int    count;
    string line;
    string word;
    string rest;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tb_txdac_model: cannot open the code file '%s'", path);
    code_count  = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      count = $sscanf(line, "%s %s", word, rest);
      if (count <= 0)
        continue;
      if (count != 1 || hex_code(word) < 0)
        $fatal(1, "%s:%0d: '%s' is not one code from 00 to ff", path, line_number, word);
      if (code_count == MOST_CODES)
        $fatal(1, "%s: more than %0d codes", path, MOST_CODES);
      codes[code_count] = 8'(hex_code(word));
      code_count++;
    end
    $fclose(file);
    if (code_count == 0)
      $fatal(1, "%s: no codes", path);
  endtask

  // Code registered at rising edge n: the record's first code through the reset periods,
  // then the record repeated from its start
  function automatic logic [7:0] code_at(input int edge_number);
    return (edge_number < reset_periods) ? codes[0] : codes[(edge_number - reset_periods) % code_count];
  endfunction

  // ------------------------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------------------------

  initial begin
    string path;

    if (!$value$plusargs("codes=%s", path))
      $fatal(1, "tb_txdac_model: no code file (+codes=FILE)");
    if (!$value$plusargs("periods=%d", periods) || periods <= 0)
      $fatal(1, "tb_txdac_model: no run length (+periods=N)");
    void'($value$plusargs("reset_periods=%d", reset_periods));
    if (reset_periods < 1)
      $fatal(1, "tb_txdac_model: at least one reset period is needed");
    raster_order = $test$plusargs("RASTER");
    void'($value$plusargs("sel_launch=%g", launch_ps));
    if (launch_ps < 0.0 || launch_ps >= PERIOD_PS)
      $fatal(1, "tb_txdac_model: +sel_launch=%g ps lies outside one period", launch_ps);
    read_codes(path);
    din = code_at(0);

    // Reset falls at time 0, after every process has started, so the decoder's asynchronous
    // reset sets sel at once rather than at the first clock edge
    rst_n <= 1'b0;

    fork
      // clock rising at FIRST_EDGE_PS + n T
      begin
        #(FIRST_EDGE_PS);
        forever begin
          clk = 1'b1;
          #(PERIOD_PS / 2) clk = 1'b0;
          #(PERIOD_PS / 2);
        end
      end

      // din half a period ahead of each rising edge
      begin
        #(FIRST_EDGE_PS + PERIOD_PS / 2);
        for (int edge_number = 1; ; edge_number++) begin
          din = code_at(edge_number);
          #(PERIOD_PS);
        end
      end

      // reset released half a period before the first code's edge
      begin
        #(FIRST_EDGE_PS + reset_periods * PERIOD_PS - PERIOD_PS / 2);
        rst_n = 1'b1;
      end

      // The run goes a quarter period past its stop, so the model writes its sample at the stop
      begin
        #(FIRST_EDGE_PS + (periods + reset_periods) * PERIOD_PS + PERIOD_PS / 4);
        $finish;
      end
    join
  end

endmodule

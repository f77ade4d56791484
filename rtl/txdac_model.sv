// ============================================================================================
// txdac_model.sv: real-number model of the converter
// ============================================================================================

`timescale 1ps/1fs

module txdac_model #(
  parameter string PARAMETER_FILE = "",
  parameter string SAMPLE_FILE    = "",
  parameter int    POINTS         = 64
) (
  input  logic        clk,
  input  logic [64:0] sel,
  output real         outp,
  output real         outn
);

  localparam int CELLS       = 65;
  localparam int STEPS       = 256;
  localparam int OUTN        = 0;
  localparam int OUTP        = 1;
  localparam int UNARY       = 63;
  localparam int KINDS       = 3;              // unary, 1-LSB, 2-LSB
  localparam int MOST_LEVELS = 4;
  localparam int MOST_REACH  = 2 * STEPS;
  localparam int HALF        = STEPS / 2;
  localparam int VERSION     = 2;

  // ------------------------------------------------------------------------------------------
  // Parameters, checked and written in this order by txdac/model.py
  // ------------------------------------------------------------------------------------------

  real period;
  real avdd;
  real rload [2];
  real cout [2];
  real current [CELLS];
  real conductance [CELLS];
  real insertion [CELLS];
  int  reach;
  int  levels;

  // Current drawn by one switching cell, as a share of its own current, in each step after
  // its latch's edge: [kind][turning on or off][level][step], at the drop of its side given
  // in level_drop. Clock feedthrough of one cell in each step after a pin edge:
  // [rising or falling][on side or off side][step], in amperes.
  real level_drop [KINDS * 2 * MOST_LEVELS];
  real response [KINDS * 2 * MOST_LEVELS * MOST_REACH];
  real feedthrough [2 * 2 * HALF];

  int    file;
  string path;

  task expect_word(input string word);
    string found;
    if ($fscanf(file, " %s", found) != 1 || found != word)
      $fatal(1, "%s: '%s' expected, '%s' found", path, word, found);
  endtask

  task read_number(output real value);
    if ($fscanf(file, " %g", value) != 1)
      $fatal(1, "%s: a number is missing or garbled", path);
  endtask

  task read_count(output int value);
    if ($fscanf(file, " %d", value) != 1)
      $fatal(1, "%s: a count is missing or garbled", path);
  endtask

  task read_parameters();
    int value;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "txdac_model: cannot open the parameter file '%s'", path);

    expect_word("txdac_model_parameters");
    read_count(value);
    if (value != VERSION)
      $fatal(1, "%s: version %0d, the model reads version %0d; write it with txdac/model.py", path, value, VERSION);
    expect_word("period");  read_number(period);
    expect_word("avdd");    read_number(avdd);
    expect_word("rload");   read_number(rload[OUTP]); read_number(rload[OUTN]);
    expect_word("cout");    read_number(cout[OUTP]);  read_number(cout[OUTN]);
    for (int k = 0; k < CELLS; k++) begin
      expect_word("cell");
      read_count(value);
      if (value != k)
        $fatal(1, "%s: cell %0d found where cell %0d stands", path, value, k);
      read_number(current[k]); read_number(conductance[k]); read_number(insertion[k]);
    end

    expect_word("reach");  read_count(reach);
    expect_word("levels"); read_count(levels);
    if (reach < 1 || reach > MOST_REACH || levels < 1 || levels > MOST_LEVELS)
      $fatal(1, "%s: reach %0d or levels %0d out of range", path, reach, levels);
    for (int family = 0; family < KINDS * 2; family++)
      for (int level = 0; level < levels; level++) begin
        expect_word("switching");
        read_count(value);
        if (value != family)
          $fatal(1, "%s: switching family %0d found where %0d stands", path, value, family);
        read_number(level_drop[family * MOST_LEVELS + level]);
        for (int offset = 0; offset < reach; offset++)
          read_number(response[(family * MOST_LEVELS + level) * MOST_REACH + offset]);
      end
    for (int bank = 0; bank < 4; bank++) begin
      expect_word("feedthrough");
      read_count(value);
      if (value != bank)
        $fatal(1, "%s: feedthrough table %0d found where %0d stands", path, value, bank);
      for (int offset = 0; offset < HALF; offset++)
        read_number(feedthrough[bank * HALF + offset]);
    end
    expect_word("end");
    $fclose(file);
  endtask

  // ------------------------------------------------------------------------------------------
  // Cells
  // ------------------------------------------------------------------------------------------

  // Settled cells are summed in base_current and base_conductance. A switching cell adds its
  // drawn current to the steps that it touches in the step ring, once, at its capture, and
  // moves into the base sums of its new side `reach` steps after the edge. Entries are indexed
  // node * RING + step % RING; every step from `done` up to busy_until may hold one.
  localparam int RING = 4 * STEPS;

  real step;
  bit  loaded = 1'b0;
  bit  clock_feedthrough;
  logic [CELLS-1:0] side;
  int  on_count [2];
  real base_current [2];
  real base_conductance [2];
  real ring_current [2 * RING];
  real ring_base_current [2 * RING];
  real ring_base_conductance [2 * RING];
  int  busy_until = 0;
  int  edge_step;
  int  last_edge = -1;
  int  done = 0;
  real drop [2];

  function int kind_of(input int k);
    return (k < UNARY) ? 0 : k - UNARY + 1;
  endfunction

  // Row of a switching table and its weight at a side's drop: linear in the drop between the
  // two measured levels around it, and held beyond the outermost ones
  int  row;
  int  next_row;
  real weight;

  task find_row(input int family, input real level);
    int base;
    base = family * MOST_LEVELS;
    row  = 0;
    while (row < levels - 2 && level > level_drop[base + row + 1])
      row++;
    if (levels == 1 || level <= level_drop[base])
      weight = 0.0;
    else if (level >= level_drop[base + levels - 1]) begin
      row    = levels - 2;
      weight = 1.0;
    end else
      weight = (level - level_drop[base + row]) / (level_drop[base + row + 1] - level_drop[base + row]);
    row      = (base + row) * MOST_REACH;
    next_row = (levels > 1) ? row + MOST_REACH : row;
  endtask

  task mark_busy(input int last);
    if (last + 1 > busy_until)
      busy_until = last + 1;
  endtask

  // Each cell draws its on-side and off-side charge at every pin edge, taken with the sides
  // held before the capture, since no switch has moved yet
  task draw_feedthrough(input bit rising);
    int bank, entry;
    bank = rising ? 0 : 2;
    for (int offset = 0; offset < HALF; offset++) begin
      entry = (edge_step + offset) & (RING - 1);
      for (int node = 0; node < 2; node++)
        ring_current[RING * node + entry] += on_count[node] * feedthrough[bank * HALF + offset]
                                            + (CELLS - on_count[node]) * feedthrough[(bank + 1) * HALF + offset];
    end
    mark_busy(edge_step + HALF - 1);
  endtask

  // A cell whose captured sel changes moves into the base sums of its new side `reach` steps
  // after its latch's edge, taken to the nearest step; until then the tables give what it
  // draws from both sides. Cells whose edges fall on the same step are drawn together.
  real moved [KINDS * 2];
  int  shift [CELLS];

  task switch_cell(input int k, input int from, input int to);
    int entry;
    entry = (edge_step + shift[k] + reach) & (RING - 1);
    ring_base_current[RING * from + entry]     -= current[k];
    ring_base_conductance[RING * from + entry] -= conductance[k];
    ring_base_current[RING * to + entry]       += current[k];
    ring_base_conductance[RING * to + entry]   += conductance[k];
    mark_busy(edge_step + shift[k] + reach);
    moved[2 * kind_of(k) + to] += current[k];
    on_count[to]++;
    on_count[from]--;
    side[k] = to;
  endtask

  // The currents moved at one latch step, kind by kind, through the tables at each side's
  // drop halfway through the step: its drop before the step plus half of what the step adds
  task draw_switching(input int first);
    int  entry, to, from, family, node;
    real amount;
    real level [2];
    for (node = 0; node < 2; node++) begin
      level[node] = drop[node];
      for (int kind = 0; kind < KINDS; kind++)
        level[node] += 0.5 * rload[node] * (moved[2 * kind + node] - moved[2 * kind + 1 - node]);
    end
    for (int group = 0; group < KINDS * 2; group++) begin
      if (moved[group] == 0.0)
        continue;
      amount = moved[group];
      to     = group % 2;
      from   = 1 - to;
      for (int turning = 0; turning < 2; turning++) begin
        family = 2 * (group / 2) + turning;
        node   = (turning == 0) ? to : from;
        find_row(family, level[node]);
        for (int offset = 0; offset < reach; offset++) begin
          entry = RING * node + ((first + offset) & (RING - 1));
          ring_current[entry] += amount * ((1.0 - weight) * response[row + offset] + weight * response[next_row + offset]);
        end
      end
    end
    for (int group = 0; group < KINDS * 2; group++)
      moved[group] = 0.0;
  endtask

  // ------------------------------------------------------------------------------------------
  // Clock edges and captures
  // ------------------------------------------------------------------------------------------

  event fell;

  task clock_edge(input bit rising);
    real steps;
    steps     = $realtime * 1.0e-12 / step;
    edge_step = int'($floor(steps + 0.5));
    if (steps - edge_step > 1.0e-3 || edge_step - steps > 1.0e-3)
      $fatal(1, "txdac_model: the clk edge at %0.6f ns is off the step grid of %0.6f ps; check the period",
             $realtime * 1.0e-3, step * 1.0e12);
    if (edge_step <= last_edge)
      $fatal(1, "txdac_model: two clk edges within one step at %0.6f ns", $realtime * 1.0e-3);
    last_edge = edge_step;
    advance(edge_step);
    if (clock_feedthrough)
      draw_feedthrough(rising);
    if (!rising)
      -> fell;
  endtask

  logic clk_before = 1'bx;

  always @(clk) begin
    if (loaded && clk_before === 1'b0 && clk === 1'b1) clock_edge(1'b1);
    if (loaded && clk_before === 1'b1 && clk === 1'b0) clock_edge(1'b0);
    clk_before = clk;
  end

  // Each latch reads its sel bit at the pin's falling edge plus its own insertion, so a sel
  // bit that settles after the pin's edge but before its latch's edge is taken new
  int  capture_order [CELLS];
  real edge_time;
  int  captured;

  always @(fell) begin
    edge_time = $realtime;
    for (int position = 0; position < CELLS; position++) begin
      captured = capture_order[position];
      #(edge_time + insertion[captured] * 1.0e12 - $realtime);
      if ($isunknown(sel[captured]))
        $fatal(1, "txdac_model: sel[%0d] is %b at its capture at %0.3f ns", captured, sel[captured],
               $realtime * 1.0e-3);
      if (sel[captured] !== side[captured])
        switch_cell(captured, side[captured], sel[captured]);
      if (position == CELLS - 1 || shift[capture_order[position + 1]] != shift[captured]) begin
        advance(int'($floor($realtime * 1.0e-12 / step)));
        draw_switching(edge_step + shift[captured]);
      end
    end
  end

  // ------------------------------------------------------------------------------------------
  // Output nodes and samples
  // ------------------------------------------------------------------------------------------

  // drop[s] is avdd - V of side s. Over one step the cells draw their average current I and
  // load the node with G, and each node obeys
  //   C d(drop)/dt = I - (1/R + G) drop
  // which is stepped with its exact exponential. Steps at or after busy_until hold no entry,
  // so a run of them has constant I and G and is taken in one exponential.
  task take_steps(input int count, input bit busy);
    int  entry;
    real drawn, load, settled;
    for (int node = 0; node < 2; node++) begin
      entry = RING * node + (done & (RING - 1));
      if (busy) begin
        base_current[node]     += ring_base_current[entry];
        base_conductance[node] += ring_base_conductance[entry];
      end
      drawn   = base_current[node] + (busy ? ring_current[entry] : 0.0);
      load    = 1.0 / rload[node] + base_conductance[node];
      settled = drawn / load;
      drop[node] = (cout[node] > 0.0) ? settled + (drop[node] - settled) * $exp(-count * step * load / cout[node])
                                      : settled;
      if (busy) begin
        ring_current[entry]          = 0.0;
        ring_base_current[entry]     = 0.0;
        ring_base_conductance[entry] = 0.0;
      end
    end
    done += count;
  endtask

  // Every step before `target`
  task advance(input int target);
    while (done < target)
      if (done < busy_until)
        take_steps(1, 1'b1);
      else
        take_steps(target - done, 1'b0);
    outp = avdd - drop[OUTP];
    outn = avdd - drop[OUTN];
  endtask

  int  sample_file = 0;
  int  stride;
  int  first_sample;
  int  last_sample;
  real sample_start;
  real sample_stop;

  task write_sample();
    if (sample_file != 0 && done >= first_sample) begin
      $fdisplay(sample_file, "%.12e %.9e", done * step, drop[OUTP] - drop[OUTN]);
      if (done + stride > last_sample) begin
        $fclose(sample_file);
        sample_file = 0;
      end
    end
  endtask

  // ------------------------------------------------------------------------------------------
  // Time loop
  // ------------------------------------------------------------------------------------------

  initial begin
    int    target;
    int    points;
    string sample_path;

    path         = PARAMETER_FILE;
    sample_path  = SAMPLE_FILE;
    points       = POINTS;
    sample_start = 0.0;
    sample_stop  = 0.0;
    void'($value$plusargs("model_params=%s", path));
    void'($value$plusargs("model_samples=%s", sample_path));
    void'($value$plusargs("model_points=%d", points));
    void'($value$plusargs("model_start=%g", sample_start));
    void'($value$plusargs("model_stop=%g", sample_stop));
    if (path == "")
      $fatal(1, "txdac_model: no parameter file (+model_params=FILE)");
    read_parameters();

    step = period / STEPS;
    if (points <= 0 || STEPS % points != 0)
      $fatal(1, "txdac_model: %0d points a period do not divide %0d steps", points, STEPS);
    stride = STEPS / points;
    clock_feedthrough = 1'b0;
    for (int index = 0; index < 4 * HALF; index++)
      if (feedthrough[index] != 0.0)
        clock_feedthrough = 1'b1;

    // Captures in order of insertion, each latch's edge on the nearest step
    for (int k = 0; k < CELLS; k++) begin
      capture_order[k] = k;
      shift[k]         = int'($floor(insertion[k] / step + 0.5));
    end
    for (int pass = 0; pass < CELLS; pass++)
      for (int position = 0; position + 1 < CELLS; position++)
        if (insertion[capture_order[position + 1]] < insertion[capture_order[position]]) begin
          captured                     = capture_order[position];
          capture_order[position]      = capture_order[position + 1];
          capture_order[position + 1]  = captured;
        end

    // Every cell starts settled on outn
    side = '0;
    on_count[OUTP] = 0;
    on_count[OUTN] = CELLS;
    base_current[OUTP]     = 0.0;
    base_conductance[OUTP] = 0.0;
    base_current[OUTN]     = 0.0;
    base_conductance[OUTN] = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      base_current[OUTN]     += current[k];
      base_conductance[OUTN] += conductance[k];
    end
    for (int node = 0; node < 2; node++)
      drop[node] = base_current[node] / (1.0 / rload[node] + base_conductance[node]);
    outp = avdd - drop[OUTP];
    outn = avdd - drop[OUTN];

    // Samples on the grid of `points` a period, from the first at or after start to the
    // last at or before stop
    if (sample_path != "") begin
      if (sample_start < 0.0 || sample_stop <= sample_start)
        $fatal(1, "txdac_model: the sample window needs 0 <= +model_start < +model_stop");
      first_sample = int'($ceil(sample_start / step / stride - 1.0e-6)) * stride;
      last_sample  = int'($floor(sample_stop / step / stride + 1.0e-6)) * stride;
      sample_file  = $fopen(sample_path, "w");
      if (sample_file == 0)
        $fatal(1, "txdac_model: cannot write '%s'", sample_path);
    end
    loaded = 1'b1;
    write_sample();

    target = 0;
    forever begin
      target += stride;
      #(target * step * 1.0e12 - $realtime);
      advance(target);
      write_sample();
    end
  end

endmodule

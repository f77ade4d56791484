// ============================================================================================
// txdac_model.sv: real-number model of the converter
// ============================================================================================

`timescale 1ps/1fs

module txdac_model #(
  parameter string INPUT_FILE  = "",
  parameter string SAMPLE_FILE = "",
  parameter int    POINTS      = 64
) (
  input  logic        clk,
  input  logic [64:0] sel,
  output real         outp,
  output real         outn
);

  localparam int CELLS       = 65;
  localparam int STEPS       = 256;
  localparam int HALF        = STEPS / 2;
  localparam int OUTN        = 0;
  localparam int OUTP        = 1;
  localparam int UNARY       = 63;
  localparam int KINDS       = 3;               // unary, 1-LSB, 2-LSB
  localparam int FAMILIES    = 2 * KINDS;       // each kind turning on and off
  localparam int MOST_POWERS = 4;
  localparam int MOST_REACH  = 2 * STEPS;
  localparam int VERSION     = 4;
  localparam int MOST_VALUES = 6 + 3 * CELLS + 2 + FAMILIES * (2 + MOST_POWERS * MOST_REACH) + 4 * HALF + 3 + MOST_POWERS;

  // ------------------------------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------------------------------

  real period, avdd;
  real rload [2];
  real cout [2];
  real current [CELLS];
  real conductance [CELLS];
  real insertion [CELLS];
  int  reach, powers;

  // Switching of a cell kind, turning on (onto its new side) or off (its old side): the share
  // of its current drawn in step n after its latch's edge, a polynomial in the side's voltage
  //   share(n, v) = sum over p of coefficient[p][n] x^p,   x = (v - centre) / half_span
  // with x held to [-1, 1], the range of the step runs that measured it.
  real centre [FAMILIES];
  real half_span [FAMILIES];
  real coefficient [FAMILIES * MOST_POWERS * MOST_REACH];

  // Clock feedthrough of one cell in each step after a pin edge, in amperes:
  // [rising, falling][on side, off side][step]
  real feedthrough [4 * HALF];

  // Bias memory: a switching step moves every cell's current by the fraction
  //   kick = moved x sum over p of bias_coefficient[p] x^p,   x as above at the on side's voltage
  // which then decays with bias_tau, as the array's shared bias lines recover.
  real bias_tau, bias_centre, bias_half_span;
  real bias_coefficient [MOST_POWERS];

  // The runner (txdac/model.py) checks every value and writes them in this order, one number
  // a word after a line with the version and the count
  real value [MOST_VALUES];
  int  count;
  int  taken = 0;

  task read_input(input string path);
    int    file, version;
    string extra;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "txdac_model: cannot open the model input '%s'", path);
    if ($fscanf(file, "txdac_model_input %d %d", version, count) != 2 || version != VERSION || count > MOST_VALUES)
      $fatal(1, "%s: not model input of version %0d; write it with txdac/model.py", path, VERSION);
    for (int index = 0; index < count; index++)
      if ($fscanf(file, " %g", value[index]) != 1)
        $fatal(1, "%s: value %0d of %0d is missing or garbled", path, index + 1, count);
    if ($fscanf(file, " %s", extra) == 1)
      $fatal(1, "%s: '%s' stands after the last value", path, extra);
    $fclose(file);
  endtask

  function real take();
    if (taken >= count)
      $fatal(1, "txdac_model: the model input ends after %0d values", count);
    taken++;
    return value[taken - 1];
  endfunction

  task unpack();
    period = take();
    avdd   = take();
    rload[OUTP] = take();
    rload[OUTN] = take();
    cout[OUTP]  = take();
    cout[OUTN]  = take();
    for (int k = 0; k < CELLS; k++) begin
      current[k]     = take();
      conductance[k] = take();
      insertion[k]   = take();
    end
    reach  = int'(take());
    powers = int'(take());
    if (reach < 1 || reach > MOST_REACH || powers < 1 || powers > MOST_POWERS)
      $fatal(1, "txdac_model: reach %0d or %0d powers out of range", reach, powers);
    for (int family = 0; family < FAMILIES; family++) begin
      centre[family]    = take();
      half_span[family] = take();
      for (int power = 0; power < powers; power++)
        for (int n = 0; n < reach; n++)
          coefficient[(family * MOST_POWERS + power) * MOST_REACH + n] = take();
    end
    for (int index = 0; index < 4 * HALF; index++)
      feedthrough[index] = take();
    bias_tau       = take();
    if (bias_tau <= 0.0)
      $fatal(1, "txdac_model: the bias memory needs a positive time constant");
    bias_centre    = take();
    bias_half_span = take();
    for (int power = 0; power < powers; power++)
      bias_coefficient[power] = take();
    if (taken != count)
      $fatal(1, "txdac_model: the model input holds %0d values, its layout %0d", count, taken);
  endtask

  // ------------------------------------------------------------------------------------------
  // Switching equations
  // ------------------------------------------------------------------------------------------

  function int kind_of(input int k);
    return (k < UNARY) ? 0 : k - UNARY + 1;
  endfunction

  function real position(input int family, input real voltage);
    real x;
    x = (voltage - centre[family]) / half_span[family];
    return (x < -1.0) ? -1.0 : (x > 1.0) ? 1.0 : x;
  endfunction

  function real bias_kick(input real voltage);
    real x, sum;
    x = (voltage - bias_centre) / bias_half_span;
    x = (x < -1.0) ? -1.0 : (x > 1.0) ? 1.0 : x;
    sum = 0.0;
    for (int power = powers - 1; power >= 0; power--)
      sum = sum * x + bias_coefficient[power];
    return sum;
  endfunction

  function real share(input int family, input int n, input real x);
    real sum;
    sum = 0.0;
    for (int power = powers - 1; power >= 0; power--)
      sum = sum * x + coefficient[(family * MOST_POWERS + power) * MOST_REACH + n];
    return sum;
  endfunction

  // ------------------------------------------------------------------------------------------
  // Cells
  // ------------------------------------------------------------------------------------------

  // Settled cells are summed per node in base_current and base_conductance. A switching cell
  // adds its drawn current to the steps that it touches in a ring of steps, at its capture,
  // and moves into the base sums of its new side `reach` steps after its latch's edge. An
  // entry is node * RING + step % RING; every step from `done` to busy_until may hold one.
  localparam int RING = 4 * STEPS;

  real step;
  bit  loaded = 1'b0;
  logic [CELLS-1:0] side;
  int  on_count [2];
  real base_current [2];
  real base_conductance [2];
  real ring_current [2 * RING];
  real ring_base_current [2 * RING];
  real ring_base_conductance [2 * RING];
  real ring_bias [RING];
  real bias = 0.0;                              // fraction of every settled cell's current
  int  busy_until = 0;
  int  edge_step;
  int  last_edge = -1;
  int  done = 0;
  real drop [2];                                // avdd - v of each node

  task mark_busy(input int last);
    if (last + 1 > busy_until)
      busy_until = last + 1;
  endtask

  // Every cell draws its on-side and off-side charge at each pin edge, with the sides held
  // before the capture
  task draw_feedthrough(input bit rising);
    int bank, entry;
    bank = rising ? 0 : 2;
    for (int n = 0; n < HALF; n++) begin
      entry = (edge_step + n) & (RING - 1);
      for (int node = 0; node < 2; node++)
        ring_current[RING * node + entry] += on_count[node] * feedthrough[bank * HALF + n]
                                            + (CELLS - on_count[node]) * feedthrough[(bank + 1) * HALF + n];
    end
    mark_busy(edge_step + HALF - 1);
  endtask

  // Currents moved at one latch step: [kind][to node]
  real moved [2 * KINDS];
  int  shift [CELLS];

  task switch_cell(input int k, input int to);
    int entry, from;
    from  = 1 - to;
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

  // Cells captured at one step draw through their switching equations at each side's voltage
  // halfway through the step: its voltage before it less half of what the step adds
  task draw_switching(input int first);
    int  family, node, entry;
    real x;
    real voltage [2];
    for (node = 0; node < 2; node++) begin
      voltage[node] = avdd - drop[node];
      for (int kind = 0; kind < KINDS; kind++)
        voltage[node] -= 0.5 * rload[node] * (moved[2 * kind + node] - moved[2 * kind + 1 - node]);
    end
    for (int kind = 0; kind < KINDS; kind++)
      for (int to = 0; to < 2; to++) begin
        if (moved[2 * kind + to] == 0.0)
          continue;
        ring_bias[first & (RING - 1)] += moved[2 * kind + to] * bias_kick(voltage[to]);
        for (int turning_off = 0; turning_off < 2; turning_off++) begin
          family = 2 * kind + turning_off;
          node   = turning_off ? 1 - to : to;
          x      = position(family, voltage[node]);
          for (int n = 0; n < reach; n++) begin
            entry = RING * node + ((first + n) & (RING - 1));
            ring_current[entry] += moved[2 * kind + to] * share(family, n, x);
          end
        end
      end
    for (int index = 0; index < 2 * KINDS; index++)
      moved[index] = 0.0;
  endtask

  // ------------------------------------------------------------------------------------------
  // Clock edges and captures
  // ------------------------------------------------------------------------------------------

  bit   clock_feedthrough;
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

  // Each latch reads its sel bit at the pin's falling edge plus its own insertion, as the
  // latches do, so a sel bit that settles after the pin's edge but before its latch's edge is
  // taken new. Latches whose edges fall on one step draw together.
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
        switch_cell(captured, sel[captured]);
      if (position == CELLS - 1 || shift[capture_order[position + 1]] != shift[captured]) begin
        advance(int'($floor($realtime * 1.0e-12 / step)));
        draw_switching(edge_step + shift[captured]);
      end
    end
  end

  // ------------------------------------------------------------------------------------------
  // Output nodes
  // ------------------------------------------------------------------------------------------

  // Over one step the cells on a node draw their average current I, the settled cells' scaled
  // by 1 + bias, and load it with G:
  //   C d(drop)/dt = I - (1/R + G) drop
  // stepped with its exact exponential. Steps from busy_until on hold no entry, so once the
  // bias memory has decayed a run of them has constant I and G and is taken in one exponential.
  task take_steps(input int steps, input bit busy);
    int  entry;
    real drawn, load, settled;
    for (int node = 0; node < 2; node++) begin
      entry = RING * node + (done & (RING - 1));
      if (busy) begin
        base_current[node]     += ring_base_current[entry];
        base_conductance[node] += ring_base_conductance[entry];
      end
      if (busy && node == OUTN) begin
        bias += ring_bias[done & (RING - 1)];
        ring_bias[done & (RING - 1)] = 0.0;
      end
      drawn   = base_current[node] * (1.0 + bias) + (busy ? ring_current[entry] : 0.0);
      load    = 1.0 / rload[node] + base_conductance[node];
      settled = drawn / load;
      drop[node] = (cout[node] > 0.0) ? settled + (drop[node] - settled) * $exp(-steps * step * load / cout[node])
                                      : settled;
      if (busy) begin
        ring_current[entry]          = 0.0;
        ring_base_current[entry]     = 0.0;
        ring_base_conductance[entry] = 0.0;
      end
    end
    bias *= $exp(-steps * step / bias_tau);
    done += steps;
  endtask

  task advance(input int target);
    while (done < target)
      if (done < busy_until || bias > 1.0e-9 || bias < -1.0e-9)
        take_steps(1, done < busy_until);
      else
        take_steps(target - done, 1'b0);
    outp = avdd - drop[OUTP];
    outn = avdd - drop[OUTN];
  endtask

  // ------------------------------------------------------------------------------------------
  // Samples
  // ------------------------------------------------------------------------------------------

  int  sample_file = 0;
  int  stride;
  int  first_sample, last_sample;
  real sample_start, sample_stop;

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
  // Start and time loop
  // ------------------------------------------------------------------------------------------

  initial begin
    int    target, points;
    string input_path, sample_path;

    input_path   = INPUT_FILE;
    sample_path  = SAMPLE_FILE;
    points       = POINTS;
    sample_start = 0.0;
    sample_stop  = 0.0;
    void'($value$plusargs("model_input=%s", input_path));
    void'($value$plusargs("model_samples=%s", sample_path));
    void'($value$plusargs("model_points=%d", points));
    void'($value$plusargs("model_start=%g", sample_start));
    void'($value$plusargs("model_stop=%g", sample_stop));
    if (input_path == "")
      $fatal(1, "txdac_model: no model input (+model_input=FILE)");
    read_input(input_path);
    unpack();

    step = period / STEPS;
    if (points <= 0 || STEPS % points != 0)
      $fatal(1, "txdac_model: %0d points a period do not divide %0d steps", points, STEPS);
    stride = STEPS / points;
    clock_feedthrough = 1'b0;
    for (int index = 0; index < 4 * HALF; index++)
      if (feedthrough[index] != 0.0)
        clock_feedthrough = 1'b1;

    // captures in order of insertion, each latch's edge on the nearest step
    for (int k = 0; k < CELLS; k++) begin
      capture_order[k] = k;
      shift[k]         = int'($floor(insertion[k] / step + 0.5));
    end
    for (int pass = 0; pass < CELLS; pass++)
      for (int position = 0; position + 1 < CELLS; position++)
        if (insertion[capture_order[position + 1]] < insertion[capture_order[position]]) begin
          captured                    = capture_order[position];
          capture_order[position]     = capture_order[position + 1];
          capture_order[position + 1] = captured;
        end

    // every cell settled on outn
    side = '0;
    on_count[OUTP] = 0;
    on_count[OUTN] = CELLS;
    for (int node = 0; node < 2; node++) begin
      base_current[node]     = 0.0;
      base_conductance[node] = 0.0;
    end
    for (int k = 0; k < CELLS; k++) begin
      base_current[OUTN]     += current[k];
      base_conductance[OUTN] += conductance[k];
    end
    for (int node = 0; node < 2; node++)
      drop[node] = base_current[node] / (1.0 / rload[node] + base_conductance[node]);
    outp = avdd - drop[OUTP];
    outn = avdd - drop[OUTN];

    // samples on the grid of `points` a period, from the first at or after start to the last
    // at or before stop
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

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

  localparam int CELLS = 65;
  localparam int STEPS = 256;
  localparam int OUTN  = 0;
  localparam int OUTP  = 1;

  // ------------------------------------------------------------------------------------------
  // Parameters from the file
  // ------------------------------------------------------------------------------------------

  real period;
  real avdd;
  real rload [2];
  real cout [2];
  real delay_on, delay_off;
  real transition_on, transition_off;
  real charge_rise_on, charge_rise_off, charge_fall_on, charge_fall_off;
  real feedthrough_width;
  real current [CELLS];
  real conductance [CELLS];
  real insertion [CELLS];

  bit  loaded = 1'b0;
  bit  feedthrough = 1'b0;
  real step;

  string parameter_path;
  string sample_path;
  int    points;
  real   sample_start;
  real   sample_stop;

  localparam int KEYS = 8;

  function automatic string key_name(input int key);
    case (key)
      0:       return "period";
      1:       return "avdd";
      2:       return "rload";
      3:       return "cout";
      4:       return "delay";
      5:       return "transition";
      6:       return "feedthrough";
      default: return "feedthrough_width";
    endcase
  endfunction

  function automatic int key_index(input string key);
    for (int number = 0; number < KEYS; number++)
      if (key == key_name(number))
        return number;
    return -1;
  endfunction

  // numbers on the line of each key
  function automatic int key_values(input int key);
    case (key)
      0, 1, 7: return 1;
      6:       return 4;
      default: return 2;
    endcase
  endfunction

  // A token is a number only where %g takes all of it and the value is finite
  function automatic real number_of(input string token);
    real   value;
    string rest;
    if ($sscanf(token, "%g%s", value, rest) != 1 || value != value || value > 1.0e300 || value < -1.0e300)
      return 1.0e308;
    return value;
  endfunction

  function automatic bit is_number(input string token);
    return number_of(token) != 1.0e308;
  endfunction

  function automatic int index_of(input string token);
    int    value;
    string rest;
    if ($sscanf(token, "%d%s", value, rest) != 1)
      return -1;
    return value;
  endfunction

  function automatic string strip_comment(input string line);
    for (int position = 0; position < line.len(); position++)
      if (line[position] == "#")
        return line.substr(0, position - 1);
    return line;
  endfunction

  task automatic read_parameters(input string path);
    int    file;
    int    line_number;
    int    count;
    int    index;
    string line;
    string key;
    string token [6];
    string first, second, third, fourth, fifth, sixth;
    real   value [4];
    int    key_number;
    bit    seen [KEYS];
    bit    cell_seen [CELLS];
    real   negative;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "txdac_model: cannot open the parameter file '%s'", path);

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      line = strip_comment(line);
      // Icarus's $sscanf cannot write into an array of strings
      count = $sscanf(line, "%s %s %s %s %s %s", first, second, third, fourth, fifth, sixth);
      token[0] = first;
      token[1] = second;
      token[2] = third;
      token[3] = fourth;
      token[4] = fifth;
      token[5] = sixth;
      if (count <= 0)
        continue;
      key = token[0];

      if (key == "cell") begin
        index = index_of(token[1]);
        if (count != 5 || index < 0)
          $fatal(1, "%s:%0d: a cell line needs an index and three numbers", path, line_number);
        if (index < 0 || index >= CELLS)
          $fatal(1, "%s:%0d: cell %0d is outside 0 to %0d", path, line_number, index, CELLS - 1);
        if (cell_seen[index])
          $fatal(1, "%s:%0d: cell %0d is given twice", path, line_number, index);
        for (int field = 0; field < 3; field++)
          if (!is_number(token[field + 2]))
            $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, token[field + 2]);
          else
            value[field] = number_of(token[field + 2]);
        current[index]     = value[0];
        conductance[index] = value[1];
        insertion[index]   = value[2];
        cell_seen[index]   = 1'b1;
        continue;
      end

      key_number = key_index(key);
      if (key_number < 0)
        $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
      if (seen[key_number])
        $fatal(1, "%s:%0d: '%s' is given twice", path, line_number, key);
      if (count != key_values(key_number) + 1)
        $fatal(1, "%s:%0d: '%s' takes %0d numbers", path, line_number, key, key_values(key_number));
      for (int field = 1; field < count; field++)
        if (!is_number(token[field]))
          $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, token[field]);
        else
          value[field - 1] = number_of(token[field]);
      seen[key_number] = 1'b1;

      case (key_number)
        0: period = value[0];
        1: avdd = value[0];
        2: begin rload[OUTP] = value[0]; rload[OUTN] = value[1]; end
        3: begin cout[OUTP] = value[0]; cout[OUTN] = value[1]; end
        4: begin delay_on = value[0]; delay_off = value[1]; end
        5: begin transition_on = value[0]; transition_off = value[1]; end
        6: begin
             charge_rise_on  = value[0];
             charge_rise_off = value[1];
             charge_fall_on  = value[2];
             charge_fall_off = value[3];
           end
        7: feedthrough_width = value[0];
      endcase
    end
    $fclose(file);

    // Completeness
    for (int key_number = 0; key_number < KEYS; key_number++)
      if (!seen[key_number])
        $fatal(1, "%s: no '%s' line", path, key_name(key_number));
    for (int k = 0; k < CELLS; k++)
      if (!cell_seen[k])
        $fatal(1, "%s: no line for cell %0d", path, k);

    // Ranges
    if (period <= 0.0 || avdd <= 0.0)
      $fatal(1, "%s: period and avdd must be positive", path);
    for (int side = 0; side < 2; side++)
      if (rload[side] <= 0.0 || cout[side] < 0.0)
        $fatal(1, "%s: rload must be positive and cout not negative", path);
    // A ramp may not start before its capture edge, and it ends inside half a period so
    // that the next capture finds the cell settled.
    if (transition_on < 0.0 || transition_off < 0.0
        || delay_on < transition_on / 2 || delay_off < transition_off / 2
        || delay_on + transition_on / 2 > period / 2 || delay_off + transition_off / 2 > period / 2)
      $fatal(1, "%s: each ramp must lie between its capture edge and half a period after it", path);
    if (feedthrough_width < 0.0 || feedthrough_width > period / 4)
      $fatal(1, "%s: feedthrough_width must lie from 0 to a quarter period", path);
    negative = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      if (current[k] < 0.0 || insertion[k] < 0.0 || insertion[k] >= period / 2)
        $fatal(1, "%s: cell %0d needs a current not negative and an insertion under half a period", path, k);
      if (conductance[k] < 0.0)
        negative -= conductance[k];
    end
    // A cell's conductance may come out slightly negative from its two readings, but the
    // node's load must stay well positive.
    if (negative * rload[OUTP] > 0.5 || negative * rload[OUTN] > 0.5)
      $fatal(1, "%s: the negative cell conductances add up to half the load's or more", path);
  endtask

  // ------------------------------------------------------------------------------------------
  // Waveforms of one cell
  // ------------------------------------------------------------------------------------------

  // Every edge of clk must fall on the step grid, so the waveform of a cell after an edge is
  // the same at every edge and is tabulated once: the integral over each step of its on
  // ramp and its off ramp, and its share of a feedthrough pulse. Offsets count steps from
  // the edge at the pin. The functions and tasks below are static because Icarus builds a
  // frame for every call of an automatic one, and none of them waits.
  localparam int SPAN = STEPS + 2;

  int  ramp_first [CELLS];
  int  ramp_last [CELLS];
  real ramp_on [CELLS * SPAN];
  real ramp_off [CELLS * SPAN];
  int  pulse_first;
  int  pulse_last;
  real pulse [CELLS * SPAN];
  int  switch_first;
  int  switch_last;

  // Integral up to t of a ramp from 0 to 1 that starts at start and lasts width
  function real ramp_area(input real t, input real start, input real width);
    if (t <= start)
      ramp_area = 0.0;
    else if (width <= 0.0)
      ramp_area = t - start;
    else if (t >= start + width)
      ramp_area = t - start - width / 2;
    else
      ramp_area = (t - start) * (t - start) / (2 * width);
  endfunction

  // Share of a pulse's charge delivered up to t; a pulse of no width is a step just after start
  function real pulse_share(input real t, input real start, input real width);
    if (width <= 0.0)
      pulse_share = (t > start) ? 1.0 : 0.0;
    else if (t <= start)
      pulse_share = 0.0;
    else if (t >= start + width)
      pulse_share = 1.0;
    else
      pulse_share = (t - start) / width;
  endfunction

  task tabulate();
    real on_start, off_start, finish;
    int  first;
    pulse_first  = SPAN;
    pulse_last   = 0;
    switch_first = SPAN;
    switch_last  = 0;
    for (int k = 0; k < CELLS; k++) begin
      on_start     = insertion[k] + delay_on - transition_on / 2;
      off_start    = insertion[k] + delay_off - transition_off / 2;
      finish       = (on_start + transition_on > off_start + transition_off) ? on_start + transition_on
                                                                            : off_start + transition_off;
      ramp_first[k] = int'($floor(((on_start < off_start) ? on_start : off_start) / step));
      ramp_last[k]  = int'($ceil(finish / step));
      if (ramp_first[k] < switch_first) switch_first = ramp_first[k];
      if (ramp_last[k] > switch_last)   switch_last  = ramp_last[k];
      for (int offset = ramp_first[k]; offset < ramp_last[k]; offset++) begin
        ramp_on[k * SPAN + offset]  = ramp_area((offset + 1) * step, on_start, transition_on)
                                    - ramp_area(offset * step, on_start, transition_on);
        ramp_off[k * SPAN + offset] = ramp_area((offset + 1) * step, off_start, transition_off)
                                    - ramp_area(offset * step, off_start, transition_off);
      end

      first = int'($floor(insertion[k] / step));
      if (first < pulse_first) pulse_first = first;
      for (int offset = first; offset * step <= insertion[k] + feedthrough_width; offset++) begin
        pulse[k * SPAN + offset] = pulse_share((offset + 1) * step, insertion[k], feedthrough_width)
                                 - pulse_share(offset * step, insertion[k], feedthrough_width);
        if (offset > pulse_last) pulse_last = offset;
      end
    end
  endtask

  // ------------------------------------------------------------------------------------------
  // Cells
  // ------------------------------------------------------------------------------------------

  // Settled cells are summed in base_current and base_conductance. A switching cell or a
  // feedthrough pulse adds its charge and conductance-time to the steps that it touches in
  // the step ring, once, at its edge, so the time loop costs the same whatever the cells do.
  // Entries are indexed node * RING + step % RING. The busy spans, oldest first, hold every
  // step that may have an entry.
  localparam int RING  = 4 * STEPS;
  localparam int SPANS = 64;

  logic [CELLS-1:0] side;
  real base_current [2];
  real base_conductance [2];
  real ring_charge [2 * RING];
  real ring_loading [2 * RING];
  real ring_base_current [2 * RING];
  real ring_base_conductance [2 * RING];
  int  span_start [SPANS];
  int  span_end [SPANS];
  int  span_head = 0;
  int  span_count = 0;

  // pulse_outp[offset] sums the pulse shares of the cells on outp, pulse_all those of all
  real pulse_outp [SPAN];
  real pulse_all [SPAN];

  int  edge_step;
  int  last_edge = -1;

  // Spans are kept apart and in order, so a new span that reaches back into the last one
  // joins it, and the joined span may reach the one before.
  task mark_busy(input int first, input int last);
    int tail, previous;
    if (span_count == SPANS)
      $fatal(1, "txdac_model: more than %0d busy spans are pending", SPANS);
    tail = (span_head + span_count) % SPANS;
    span_start[tail] = first;
    span_end[tail]   = last;
    span_count++;
    while (span_count > 1) begin
      tail     = (span_head + span_count - 1) % SPANS;
      previous = (span_head + span_count - 2) % SPANS;
      if (span_start[tail] > span_end[previous] + 1)
        break;
      if (span_start[tail] < span_start[previous]) span_start[previous] = span_start[tail];
      if (span_end[tail] > span_end[previous])     span_end[previous]   = span_end[tail];
      span_count--;
    end
  endtask

  // The charges drawn by every cell from its on side and its off side at a clock edge
  task draw_feedthrough(input bit rising);
    real on_charge, off_charge, on_outp, on_outn;
    int  entry;
    on_charge  = rising ? charge_rise_on  : charge_fall_on;
    off_charge = rising ? charge_rise_off : charge_fall_off;
    for (int offset = pulse_first; offset <= pulse_last; offset++) begin
      entry   = (edge_step + offset) & (RING - 1);
      on_outp = pulse_outp[offset];
      on_outn = pulse_all[offset] - pulse_outp[offset];
      ring_charge[RING * OUTP + entry] += on_charge * on_outp + off_charge * on_outn;
      ring_charge[RING * OUTN + entry] += on_charge * on_outn + off_charge * on_outp;
    end
    mark_busy(edge_step + pulse_first, edge_step + pulse_last);
  endtask

  // A cell whose captured sel changes stays in the base sum of its old side up to the step
  // after both ramps end. Until then its new side gets its current times the on ramp, and
  // its old side loses its current times the off ramp.
  task switch_cell(input int k, input int from, input int to);
    int entry;
    int row;
    row = k * SPAN;
    for (int offset = ramp_first[k]; offset < ramp_last[k]; offset++) begin
      entry = (edge_step + offset) & (RING - 1);
      ring_charge[RING * to + entry]    += current[k] * ramp_on[row + offset];
      ring_charge[RING * from + entry]  -= current[k] * ramp_off[row + offset];
      ring_loading[RING * to + entry]   += conductance[k] * ramp_on[row + offset];
      ring_loading[RING * from + entry] -= conductance[k] * ramp_off[row + offset];
    end
    entry = (edge_step + ramp_last[k]) & (RING - 1);
    ring_base_current[RING * from + entry]     -= current[k];
    ring_base_conductance[RING * from + entry] -= conductance[k];
    ring_base_current[RING * to + entry]       += current[k];
    ring_base_conductance[RING * to + entry]   += conductance[k];

    if (feedthrough)
      for (int offset = pulse_first; offset <= pulse_last; offset++)
        pulse_outp[offset] += (to == OUTP ? 1.0 : -1.0) * pulse[row + offset];
    side[k] = to;
  endtask

  // sel is read at the pin's falling edge. It changes only after rising edges, and every
  // insertion is under half a period, so each latch would capture the same value.
  task clock_edge(input bit rising);
    logic [CELLS-1:0] captured;
    real              steps;

    steps     = $realtime * 1.0e-12 / step;
    edge_step = int'($floor(steps + 0.5));
    if (steps - edge_step > 1.0e-3 || edge_step - steps > 1.0e-3)
      $fatal(1, "txdac_model: the clk edge at %0.6f ns is off the step grid of %0.6f ps; check the period",
             $realtime * 1.0e-3, step * 1.0e12);
    if (edge_step <= last_edge)
      $fatal(1, "txdac_model: two clk edges within one step at %0.6f ns", $realtime * 1.0e-3);
    last_edge = edge_step;

    // The pulse takes the side held before the capture, since the switch has not moved yet
    if (feedthrough)
      draw_feedthrough(rising);
    if (rising)
      return;

    captured = sel;
    if ($isunknown(captured))
      $fatal(1, "txdac_model: sel is %b at the capture at %0.3f ns", captured, $realtime * 1.0e-3);
    if (captured == side)
      return;
    for (int k = 0; k < CELLS; k++)
      if (captured[k] != side[k])
        switch_cell(k, side[k], captured[k]);
    mark_busy(edge_step + switch_first, edge_step + switch_last);
  endtask

  logic clk_before = 1'bx;

  always @(clk) begin
    if (loaded && clk_before === 1'b0 && clk === 1'b1) clock_edge(1'b1);
    if (loaded && clk_before === 1'b1 && clk === 1'b0) clock_edge(1'b0);
    clk_before = clk;
  end

  // ------------------------------------------------------------------------------------------
  // Output nodes and samples
  // ------------------------------------------------------------------------------------------

  // drop[s] is avdd - V of side s. Over one step the cells draw a charge and add a
  // conductance-time, and with both taken as their averages over the step each node obeys
  //   C d(drop)/dt = I - (1/R + G) drop
  // which is stepped with its exact exponential. A run of steps with no entry in the ring
  // has constant I and G and is taken in one exponential.
  real drop [2];
  real base_load [2];
  int  done = 0;

  task take_busy_step();
    int  entry;
    real drawn, load, settled;
    for (int node = 0; node < 2; node++) begin
      entry = RING * node + (done & (RING - 1));
      base_current[node]     += ring_base_current[entry];
      base_conductance[node] += ring_base_conductance[entry];
      base_load[node] = 1.0 / rload[node] + base_conductance[node];
      drawn   = base_current[node] + ring_charge[entry] / step;
      load    = base_load[node] + ring_loading[entry] / step;
      settled = drawn / load;
      drop[node] = (cout[node] > 0.0) ? settled + (drop[node] - settled) * $exp(-step * load / cout[node])
                                      : settled;
      ring_base_current[entry]     = 0.0;
      ring_base_conductance[entry] = 0.0;
      ring_charge[entry]           = 0.0;
      ring_loading[entry]          = 0.0;
    end
    done++;
  endtask

  task take_quiet_steps(input int count);
    real settled;
    for (int node = 0; node < 2; node++) begin
      settled    = base_current[node] / base_load[node];
      drop[node] = (cout[node] > 0.0)
                 ? settled + (drop[node] - settled) * $exp(-count * step * base_load[node] / cout[node])
                 : settled;
    end
    done += count;
  endtask

  // Every step before `target`: the ring holds all of their entries once simulation time
  // has reached the start of step `target`
  task advance(input int target);
    int head_start;
    while (done < target) begin
      head_start = (span_count > 0) ? span_start[span_head] : target;
      if (done >= head_start) begin
        take_busy_step();
        if (done > span_end[span_head]) begin
          span_head = (span_head + 1) % SPANS;
          span_count--;
        end
      end else
        take_quiet_steps(((head_start < target) ? head_start : target) - done);
    end
    outp = avdd - drop[OUTP];
    outn = avdd - drop[OUTN];
  endtask

  int sample_file = 0;
  int stride;
  int first_sample;
  int last_sample;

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
    string text;

    parameter_path = PARAMETER_FILE;
    sample_path    = SAMPLE_FILE;
    points         = POINTS;
    sample_start   = 0.0;
    sample_stop    = 0.0;
    void'($value$plusargs("model_params=%s", parameter_path));
    void'($value$plusargs("model_samples=%s", sample_path));
    void'($value$plusargs("model_points=%d", points));
    if ($value$plusargs("model_start=%s", text)) begin
      if (!is_number(text))
        $fatal(1, "txdac_model: +model_start=%s is not a number", text);
      sample_start = number_of(text);
    end
    if ($value$plusargs("model_stop=%s", text)) begin
      if (!is_number(text))
        $fatal(1, "txdac_model: +model_stop=%s is not a number", text);
      sample_stop = number_of(text);
    end
    if (parameter_path == "")
      $fatal(1, "txdac_model: no parameter file (+model_params=FILE)");
    read_parameters(parameter_path);

    step = period / STEPS;
    if (points <= 0 || STEPS % points != 0)
      $fatal(1, "txdac_model: %0d points a period do not divide %0d steps", points, STEPS);
    stride = STEPS / points;
    feedthrough = charge_rise_on != 0.0 || charge_rise_off != 0.0
               || charge_fall_on != 0.0 || charge_fall_off != 0.0;
    tabulate();

    // Every cell starts settled on outn
    side = '0;
    for (int node = 0; node < 2; node++) begin
      base_current[node]     = 0.0;
      base_conductance[node] = 0.0;
    end
    for (int k = 0; k < CELLS; k++) begin
      base_current[OUTN]     += current[k];
      base_conductance[OUTN] += conductance[k];
      for (int offset = pulse_first; offset <= pulse_last; offset++)
        pulse_all[offset] += pulse[k * SPAN + offset];
    end
    for (int node = 0; node < 2; node++) begin
      base_load[node] = 1.0 / rload[node] + base_conductance[node];
      drop[node]      = base_current[node] / base_load[node];
    end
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

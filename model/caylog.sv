`timescale 1ns / 1ps

module caylog #(
  parameter real STEP_NS = 0.5,
  parameter int RECTIFIER_STEPS = 4
) (
  input  real  inp,
  input  real  inn,
  input  logic mode,
  output logic out,
  output real  rssi
);

  localparam int CELLS = 7;
  localparam int POINTS = 241;
  localparam real PI = 3.141592653589793;

  // per mode: [0] mode 0, [1] mode 1
  real diff_gain [0:1], diff_pole_hz [0:1], diff_limit [0:1];
  real cell_gain [0:1], cell_pole_hz [0:1], cell_limit [0:1];
  real loop_corner_hz [0:1], compare_ns [0:1];
  real rssi_pole_hz [0:1], law_droop [0:1];
  real tap_ratio;

  // tables on an even grid, one after another for each mode: the rectifier law (current against
  // differential input) at the input and at the cells' common mode over -law_span to +law_span,
  // and the rssi against the rectified current above standing over 0 to rssi_span
  localparam int INPUT_LAW = 0, CELL_LAW = 2 * POINTS, RSSI_TABLE = 4 * POINTS;
  real tables [0:6*POINTS-1];
  real law_span, rssi_span [0:1];

  // per-step factors, worked out once the parameters are read
  real diff_step [0:1], cell_step [0:1], rssi_step [0:1], loop_step [0:1], standing [0:1];
  real law_scale, rssi_scale [0:1];

  real vin, drive, correction;
  real diff_out;
  real cell_out [1:CELLS];
  real current, average, previous, last_cell = 0.0, late;
  logic decision = 1'b0;
  int count = 0;
  logic started = 1'b0;
  int m;

  function real lookup(input real place, input int base);
    int index;
    if (place < 0.0) place = 0.0;
    if (place > POINTS - 1.000001) place = POINTS - 1.000001;
    index = $rtoi(place);
    lookup = tables[base + index] + (place - index) * (tables[base + index + 1] - tables[base + index]);
  endfunction

  function real input_law(input real x, input int k);
    input_law = lookup((x + law_span) * law_scale, INPUT_LAW + k * POINTS);
  endfunction

  function real cell_law(input real x, input int k);
    cell_law = lookup((x + law_span) * law_scale, CELL_LAW + k * POINTS);
  endfunction

  function real rssi_of(input real x, input int k);
    rssi_of = lookup(x * rssi_scale[k], RSSI_TABLE + k * POINTS);
  endfunction

  // parameters of one corner from python3 -m caylog.model, in the file given by +params=FILE
  task automatic read_params;
    string path, key;
    int file, k, i, got;
    real value;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      got = $fscanf(file, "%s %d", key, k);
      if (got != 2) begin
        if (!$feof(file)) $fatal(1, "model: unreadable line in %s", path);
      end else begin
        if (key == "diff_gain") begin got = $fscanf(file, "%f", value); diff_gain[k] = value; end
        else if (key == "diff_pole_hz") begin got = $fscanf(file, "%f", value); diff_pole_hz[k] = value; end
        else if (key == "diff_limit") begin got = $fscanf(file, "%f", value); diff_limit[k] = value; end
        else if (key == "cell_gain") begin got = $fscanf(file, "%f", value); cell_gain[k] = value; end
        else if (key == "cell_pole_hz") begin got = $fscanf(file, "%f", value); cell_pole_hz[k] = value; end
        else if (key == "cell_limit") begin got = $fscanf(file, "%f", value); cell_limit[k] = value; end
        else if (key == "loop_corner_hz") begin got = $fscanf(file, "%f", value); loop_corner_hz[k] = value; end
        else if (key == "compare_ns") begin got = $fscanf(file, "%f", value); compare_ns[k] = value; end
        else if (key == "rssi_pole_hz") begin got = $fscanf(file, "%f", value); rssi_pole_hz[k] = value; end
        else if (key == "law_droop") begin got = $fscanf(file, "%f", value); law_droop[k] = value; end
        else if (key == "rssi_span") begin got = $fscanf(file, "%f", value); rssi_span[k] = value; end
        else if (key == "tap_ratio") begin got = $fscanf(file, "%f", value); tap_ratio = value; end
        else if (key == "law_span") begin got = $fscanf(file, "%f", value); law_span = value; end
        else if (key == "law_input") for (i = 0; i < POINTS; i++) begin got = $fscanf(file, "%f", value); tables[INPUT_LAW + k * POINTS + i] = value; end
        else if (key == "law_cell") for (i = 0; i < POINTS; i++) begin got = $fscanf(file, "%f", value); tables[CELL_LAW + k * POINTS + i] = value; end
        else if (key == "rssi_table") for (i = 0; i < POINTS; i++) begin got = $fscanf(file, "%f", value); tables[RSSI_TABLE + k * POINTS + i] = value; end
        else $fatal(1, "model: unknown parameter %s", key);
        if (got != 1) $fatal(1, "model: parameter %s %0d short", key, k);
      end
    end
    $fclose(file);
  endtask

  initial begin
    read_params();
    law_scale = (POINTS - 1) / (2.0 * law_span);
    for (int k = 0; k < 2; k++) begin
      diff_step[k] = 1.0 - $exp(-2.0 * PI * diff_pole_hz[k] * STEP_NS * 1e-9);
      cell_step[k] = 1.0 - $exp(-2.0 * PI * cell_pole_hz[k] * STEP_NS * 1e-9);
      rssi_step[k] = 1.0 - $exp(-2.0 * PI * rssi_pole_hz[k] * RECTIFIER_STEPS * STEP_NS * 1e-9);
      loop_step[k] = 2.0 * PI * loop_corner_hz[k] * STEP_NS * 1e-9 / (diff_gain[k] * cell_gain[k] ** CELLS);
      rssi_scale[k] = (POINTS - 1) / rssi_span[k];
      standing[k] = 2.0 * input_law(0.0, k) + (CELLS + 1) * cell_law(0.0, k);
    end
    correction = 0.0;
    diff_out = 0.0;
    for (int i = 1; i <= CELLS; i++) cell_out[i] = 0.0;
    average = 0.0;
    out = 1'b0;
    rssi = rssi_of(0.0, 1);
  end

  always #(STEP_NS) begin
    m = mode ? 1 : 0;
    vin = inp - inn;

    // the operating point: the offset loop has cancelled the input's level at time zero
    if (!started) begin
      correction = vin;
      started = 1'b1;
    end

    // differencing stage and cells: limiting gain, then one pole
    drive = diff_gain[m] * (vin - correction);
    diff_out += (diff_limit[m] * $tanh(drive / diff_limit[m]) - diff_out) * diff_step[m];
    previous = diff_out;
    for (int i = 1; i <= CELLS; i++) begin
      cell_out[i] += (cell_limit[m] * $tanh(cell_gain[m] * previous / cell_limit[m]) - cell_out[i]) * cell_step[m];
      previous = cell_out[i];
    end

    // ten rectifiers into the rssi load, above their standing current and drooping as the load's
    // voltage rises; the load's pole lies far below the tone, so the rectifiers are sampled
    // every few steps
    if (++count == RECTIFIER_STEPS) begin
      count = 0;
      current = input_law(tap_ratio * vin, m) + input_law(vin, m) + cell_law(diff_out, m) - standing[m];
      for (int i = 1; i <= CELLS; i++) current += cell_law(cell_out[i], m);
      current = current * (1.0 - law_droop[m] * average);
      average += (current - average) * rssi_step[m];
      rssi = rssi_of(average, m);
    end

    // offset loop: an integrator whose closed-loop corner is the measured one, referred to the input
    correction += loop_step[m] * cell_out[CELLS];

    // comparator and output inverter: OUT follows cell 7's zero crossing after the measured delay,
    // the crossing placed inside the step by interpolation
    if ((cell_out[CELLS] > 0.0) != decision) begin
      decision = cell_out[CELLS] > 0.0;
      late = STEP_NS * cell_out[CELLS] / (cell_out[CELLS] - last_cell);
      out <= #(compare_ns[m] > late ? compare_ns[m] - late : 0.0) decision;
    end
    last_cell = cell_out[CELLS];
  end

endmodule

`timescale 1ns / 1ps

module caylog_tb #(
  // sweep: rssi and OUT delay over LEVELS in one mode; burst: the quadrature 4-FSK burst
  parameter string RUN = "sweep",
  parameter real STEP_NS = 0.25,
  parameter int MODE = 1,
  parameter real TONE_HZ = 5e6,
  parameter real FIRST_DB = -30.4576,
  parameter int LEVELS = 81,
  parameter real STEP_DB = 1.0,
  parameter real SETTLE_NS = 3000.0,
  parameter int PERIODS = 3
);

  localparam real PI = 3.141592653589793;

  // inputs at their time-zero values before the models take their first step
  real inp = 0.75, inn = 0.75, inp_q = 0.75, inn_q = 0.75;
  real rssi, rssi_q;
  logic out, out_q;
  logic mode = MODE;

  real amplitude = 0.0;
  real t0 = 0.0;
  real phase = 0.0;
  int file;
  string path;

  caylog #(.STEP_NS(STEP_NS)) dut (.inp(inp), .inn(inn), .mode(mode), .out(out), .rssi(rssi));

  // input pins about a 0.75 V common mode, which the model does not use
  task automatic drive;
    real t, vin;
    t = $realtime;
    vin = amplitude * $sin(2.0 * PI * TONE_HZ * (t - t0) * 1e-9);
    inp = 0.75 + 0.5 * vin;
    inn = 0.75 - 0.5 * vin;
  endtask

  // delays of OUT's edges after the input's zero crossings, over the averaging window
  real delay_sum;
  int delay_count;
  logic measuring = 1'b0;
  real period_ns;

  always @(out) if (measuring) begin
    real since;
    since = $realtime - t0 - (out ? 0.0 : 0.5 * period_ns);
    since = since - period_ns * $floor(since / period_ns);
    delay_sum += since;
    delay_count += 1;
  end

  generate
    if (RUN == "sweep") begin : sweep
      initial begin
        real level_db, sum;
        int samples;
        period_ns = 1e9 / TONE_HZ;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tb: no +out=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "tb: cannot write %s", path);
        $fdisplay(file, "# mode level_mv rssi_v delay_ns, from the real-number model");
        for (int k = 0; k < LEVELS; k++) begin
          level_db = FIRST_DB + STEP_DB * k;
          amplitude = 1e-3 * 10.0 ** (level_db / 20.0);
          t0 = period_ns * $ceil($realtime / period_ns);
          #(SETTLE_NS);
          t0 = period_ns * $ceil($realtime / period_ns);
          #(t0 - $realtime);
          sum = 0.0;
          samples = 0;
          delay_sum = 0.0;
          delay_count = 0;
          measuring = 1'b1;
          repeat ($rtoi(PERIODS * period_ns / STEP_NS + 0.5)) begin
            #(STEP_NS);
            sum += rssi;
            samples += 1;
          end
          measuring = 1'b0;
          $fdisplay(file, "%0d %.6e %.9e %.6e", MODE, 1e3 * amplitude, sum / samples,
                    delay_count > 0 ? delay_sum / delay_count : -1.0);
        end
        $fclose(file);
        $finish;
      end

      always #(STEP_NS) drive();
    end else begin : burst
      // zero-IF 4-FSK into two strips in quadrature, with the fsk bench's 10 mV offset and 1 mV tone
      caylog #(.STEP_NS(STEP_NS)) dut_q (.inp(inp_q), .inn(inn_q), .mode(mode), .out(out_q), .rssi(rssi_q));

      real times [0:255], phases [0:255];
      int points = 0;

      initial begin
        string phase_path;
        int phase_file, got;
        real t_read, p_read, stop;
        if (!$value$plusargs("phase=%s", phase_path)) $fatal(1, "tb: no +phase=FILE");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tb: no +out=FILE");
        phase_file = $fopen(phase_path, "r");
        if (phase_file == 0) $fatal(1, "tb: cannot open %s", phase_path);
        while (!$feof(phase_file)) begin
          got = $fscanf(phase_file, "%f %f", t_read, p_read);
          if (got == 2) begin
            times[points] = t_read * 1e9;
            phases[points] = p_read;
            points += 1;
          end else if (!$feof(phase_file)) $fatal(1, "tb: unreadable line in %s", phase_path);
        end
        $fclose(phase_file);
        if (points < 2) $fatal(1, "tb: %s holds no phase", phase_path);
        inp = 0.75 + 5e-3 + 0.5e-3 * $cos(phases[0]);
        inn = 0.75 - 5e-3 - 0.5e-3 * $cos(phases[0]);
        inp_q = 0.75 + 5e-3 + 0.5e-3 * $sin(phases[0]);
        inn_q = 0.75 - 5e-3 - 0.5e-3 * $sin(phases[0]);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "tb: cannot write %s", path);
        $fdisplay(file, "# time outi outq, from the real-number model");
        stop = times[points - 1] + 5000.0;
        while ($realtime < stop) begin
          #(20.0);
          $fdisplay(file, "%.6e %0d %0d", $realtime * 1e-9, out, out_q);
        end
        $fclose(file);
        $finish;
      end

      always #(STEP_NS) begin
        real t, p;
        int k;
        t = $realtime;
        k = 0;
        while (k < points - 2 && times[k + 1] < t) k += 1;
        if (t >= times[points - 1]) p = phases[points - 1];
        else p = phases[k] + (phases[k + 1] - phases[k]) * (t - times[k]) / (times[k + 1] - times[k]);
        inp = 0.75 + 5e-3 + 0.5e-3 * $cos(p);
        inn = 0.75 - 5e-3 - 0.5e-3 * $cos(p);
        inp_q = 0.75 + 5e-3 + 0.5e-3 * $sin(p);
        inn_q = 0.75 - 5e-3 - 0.5e-3 * $sin(p);
      end
    end
  endgenerate

endmodule

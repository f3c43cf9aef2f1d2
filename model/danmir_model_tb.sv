// Bench of danmir_model: DC gain, a sine record or a small-signal sweep (+mode)

`timescale 1ns / 1ps

module danmir_model_tb #(
  parameter TABLE = "danmir_model.tab",
  parameter real STEP_NS = 1.0
);

  localparam real TWO_PI = 6.283185307179586;

  real iin;
  real iout;

  danmir_model #(.TABLE(TABLE), .STEP_NS(STEP_NS)) dut (.iin(iin), .iout(iout));

  string mode;
  string out_file;
  real idc, amp, freq, hold_us, settle_us;
  integer periods, every;

  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "danmir_model_tb: +%s= is missing", name);
    return value;
  endfunction

  function automatic integer required_integer(input string name);
    integer value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "danmir_model_tb: +%s= is missing", name);
    return value;
  endfunction

  function automatic integer open_out();
    integer fd;
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "danmir_model_tb: +out= is missing");
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "danmir_model_tb: cannot write %s", out_file);
    return fd;
  endfunction

  // one step: drive the input, read the output half a step later
  task automatic step(input real value, output real sample);
    iin = value;
    #(STEP_NS / 2.0);
    sample = iout;
    #(STEP_NS / 2.0);
  endtask

  task automatic run_dc();
    integer count, k;
    real sample;
    hold_us = 20.0;
    void'($value$plusargs("hold_us=%f", hold_us));
    count = $rtoi(hold_us * 1e3 / STEP_NS);
    for (k = 0; k < count; k = k + 1) step(idc, sample);
    $display("gain = %.9e", sample / idc);
  endtask

  task automatic run_sine();
    integer fd, count, k;
    real sample;
    amp = required_real("amp");
    freq = required_real("freq");
    periods = required_integer("periods");
    every = 1;
    void'($value$plusargs("every=%d", every));
    if (every < 1 || periods < 1) $fatal(1, "danmir_model_tb: +every and +periods must be at least 1");
    fd = open_out();
    $fdisplay(fd, " time iout");
    count = $rtoi(periods / freq * 1e9 / STEP_NS) + 1;
    for (k = 0; k < count; k = k + 1) begin
      step(idc + amp * $sin(TWO_PI * freq * k * STEP_NS * 1e-9), sample);
      if (k % every == 0) $fdisplay(fd, " %.12e %.12e", k * STEP_NS * 1e-9, sample);
    end
    $fclose(fd);
  endtask

  // Each frequency has a period of a whole number of steps, so that the sums
  // over one period cancel the DC output exactly.
  task automatic run_sweep();
    integer fd, point, period_steps, settle_steps, k;
    real sample, phase, in_phase, quadrature, amplitude;
    settle_us = 20.0;
    void'($value$plusargs("settle_us=%f", settle_us));
    amp = idc / 100.0;
    fd = open_out();
    $fdisplay(fd, " frequency magnitude");
    for (point = 30; point >= 0; point = point - 1) begin
      period_steps = $rtoi(100.0 * 10.0 ** (point / 10.0) / STEP_NS + 0.5);
      freq = 1e9 / (period_steps * STEP_NS);
      settle_steps = period_steps * ($rtoi(settle_us * 1e3 / STEP_NS / period_steps) + 1);
      for (k = 0; k < settle_steps; k = k + 1)
        step(idc + amp * $sin(TWO_PI * k / period_steps), sample);
      in_phase = 0.0;
      quadrature = 0.0;
      for (k = 0; k < period_steps; k = k + 1) begin
        phase = TWO_PI * k / period_steps;
        step(idc + amp * $sin(phase), sample);
        in_phase = in_phase + sample * $sin(phase);
        quadrature = quadrature + sample * $cos(phase);
      end
      amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / period_steps;
      $fdisplay(fd, " %.9e %.9e", freq, amplitude / amp);
    end
    $fclose(fd);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "danmir_model_tb: +mode= is missing");
    idc = required_real("idc");
    iin = idc;
    if (mode == "dc") run_dc();
    else if (mode == "sine") run_sine();
    else if (mode == "sweep") run_sweep();
    else $fatal(1, "danmir_model_tb: unknown +mode=%s", mode);
    $finish;
  end

endmodule

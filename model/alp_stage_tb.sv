`timescale 1ps/1fs

// Self-checking testbench of alp_stage_model
module alp_stage_tb;
  parameter real STEP = 50e-12;

  localparam real PS_PER_S = 1e12;
  localparam real FIRST_RISE = 50e-9;
  localparam real HELD_LEAD = 0.2e-9;
  localparam real RECORD_STEP = 50e-12;
  localparam real READ_DELAY = 0.001;  // ps, so a reading follows the model's step at the same time

  localparam real STEP_SWING = 0.2;
  localparam real STEP_RISE = 175e-9;
  localparam real STEP_FALL = 275e-9;
  localparam real STEP_EDGE = 1e-9;
  localparam real STEP_REPEAT = 400e-9;
  localparam real STEP_STOP = 445e-9;
  localparam real STEP_BOUND = 4e-3;

  localparam real TONE_AMPLITUDE = 0.4;
  localparam int TONE_WARMUP = 8;
  localparam real TONE_BOUND = 5e-3;

  localparam int REPORTED = 10;  // failures printed

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  real vsensor_p, vsensor_n, vo, vx, vs;
  logic p1, p1e, p2, p2e, p0;

  alp_stage_model #(.STEP(STEP)) dut (
    .clk(clk), .vsensor_p(vsensor_p), .vsensor_n(vsensor_n),
    .vo(vo), .vx(vx), .vs(vs),
    .p1(p1), .p1e(p1e), .p2(p2), .p2e(p2e), .p0(p0)
  );

  string mode, out_dir;
  bit tone;
  int samples = 1024, tone_bin = 509;
  real fin;

  int failures = 0, checked = 0;
  real worst = 0.0;
  real last_sample = 0.0;

  function bit finite(input real x);
    logic [63:0] bits;
    bits = $realtobits(x);
    return bits[62:52] != 11'h7ff;
  endfunction

  // Sensor
  function real step_vid(input real t);
    real phase, level;
    phase = t - STEP_REPEAT * $floor(t / STEP_REPEAT);
    if (phase < STEP_RISE) level = -1.0;
    else if (phase < STEP_RISE + STEP_EDGE) level = -1.0 + 2.0 * (phase - STEP_RISE) / STEP_EDGE;
    else if (phase < STEP_FALL) level = 1.0;
    else if (phase < STEP_FALL + STEP_EDGE) level = 1.0 - 2.0 * (phase - STEP_FALL) / STEP_EDGE;
    else level = -1.0;
    return 2.0 * STEP_SWING * level;
  endfunction

  function real sensor_vid(input real t);
    if (tone) return TONE_AMPLITUDE * $sin(2.0 * PI * fin * t);
    return step_vid(t);
  endfunction

  task drive_sensor();
    real vid;
    vid = sensor_vid($realtime / PS_PER_S);
    vsensor_p = dut.VCM_IN + 0.5 * vid;
    vsensor_n = dut.VCM_IN - 0.5 * vid;
  endtask

  // The sensor moves in the middle of each integration step, so every step reads its midpoint value
  // and no update lands at the same time as the model's step
  initial begin
    drive_sensor();
    #(0.5 * STEP * PS_PER_S);
    forever begin
      drive_sensor();
      #(STEP * PS_PER_S);
    end
  end

  // Clock
  initial begin
    #(FIRST_RISE * PS_PER_S);
    forever begin
      clk = 1'b1;
      #(0.5 * dut.T_CLK * PS_PER_S);
      clk = 1'b0;
      #(0.5 * dut.T_CLK * PS_PER_S);
    end
  end

  // Samples, as C1's bottom plates leave the sensor
  always @(negedge p1e) begin
    #(READ_DELAY);
    last_sample = vs;
  end

  // Held output, 0.2 ns before p1e falls after the next rising clock edge
  task automatic read_held(output real held);
    @(posedge clk);
    #((dut.D_CLK_P1E_FALL - HELD_LEAD) * PS_PER_S + READ_DELAY);
    held = vo;
  endtask

  task automatic check_held(input real held, input real sample, input real bound);
    real error;
    error = held - dut.C1 / dut.C2 * sample;
    checked++;
    if (!finite(held) || !finite(sample)) begin
      failures++;
      if (failures <= REPORTED)
        $display("alp_stage_tb: held output %g or sample %g at %.3f ns is not finite", held, sample, $realtime / 1e3);
    end else begin
      if ((error < 0 ? -error : error) > worst) worst = error < 0 ? -error : error;
      if (error > bound || error < -bound) begin
        failures++;
        if (failures <= REPORTED)
          $display("alp_stage_tb: held output %.6f V at %.3f ns is %.3f mV from C1/C2 times its sample %.6f V",
                   held, $realtime / 1e3, error * 1e3, sample);
      end
    end
  endtask

  function automatic real phase_level(input logic phase);
    return phase ? dut.VDD : 0.0;
  endfunction

  // Step mode
  task automatic record_step(input int fd);
    int rows;
    real t;
    rows = $rtoi(STEP_STOP / RECORD_STEP + 0.5);
    #(READ_DELAY);
    for (int k = 0; k <= rows; k++) begin
      t = k * RECORD_STEP;
      if (!finite(vo)) begin
        failures++;
        if (failures <= REPORTED) $display("alp_stage_tb: vod is not finite at %.3f ns", t * 1e9);
      end
      $fwrite(fd, "%.5e %.9e %.9e %g %g %g\n", t, vo, sensor_vid(t),
              phase_level(p2), phase_level(p2e), phase_level(p1e));
      if (k < rows) #(RECORD_STEP * PS_PER_S);
    end
  endtask

  task automatic check_step();
    real held;
    read_held(held);
    while ($realtime + dut.T_CLK * PS_PER_S < STEP_STOP * PS_PER_S) begin
      read_held(held);
      check_held(held, last_sample, STEP_BOUND);
    end
  endtask

  task automatic run_step();
    int fd;
    fd = $fopen({out_dir, "/step.dat"}, "w");
    if (fd == 0) $fatal(1, "alp_stage_tb: FAIL, cannot write %s/step.dat", out_dir);
    $fwrite(fd, "time vod vid p2 p2e p1e\n");
    fork
      record_step(fd);
      check_step();
    join
    $fclose(fd);
  endtask

  // Tone mode
  task automatic run_tone();
    int fd;
    real held;
    fd = $fopen({out_dir, "/tone.dat"}, "w");
    if (fd == 0) $fatal(1, "alp_stage_tb: FAIL, cannot write %s/tone.dat", out_dir);
    $fwrite(fd, "sample vid_sampled vod_held\n");
    for (int k = 0; k <= TONE_WARMUP; k++) read_held(held);
    for (int n = 0; n < samples; n++) begin
      read_held(held);
      $fwrite(fd, "%0d %.9e %.9e\n", n, last_sample, held);
      check_held(held, last_sample, TONE_BOUND);
    end
    $fclose(fd);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !(mode == "step" || mode == "tone"))
      $fatal(1, "alp_stage_tb: FAIL, +mode=step or +mode=tone is required");
    if (!$value$plusargs("out=%s", out_dir)) out_dir = ".";
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("bin=%d", tone_bin));
    if (samples < 1 || tone_bin < 0)
      $fatal(1, "alp_stage_tb: FAIL, +samples must be positive and +bin not negative");
    tone = mode == "tone";
    fin = 1.0 * tone_bin / samples / dut.T_CLK;

    if (tone) run_tone();
    else run_step();

    if (failures > 0 || checked == 0)
      $fatal(1, "alp_stage_tb: FAIL, %s: %0d failed checks, %0d held outputs read", mode, failures, checked);
    $display("alp_stage_tb: PASS, %s: %0d held outputs within %.0f mV of C1/C2 times their samples, worst %.3f mV",
             mode, checked, (mode == "step" ? STEP_BOUND : TONE_BOUND) * 1e3, worst * 1e3);
    $finish;
  end

endmodule

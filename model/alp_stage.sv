`timescale 1ps/1fs

// Real-number model of the alpfold stage. In p1 the sensor charges C1's bottom plates through its
// source resistance and S1, in p2 the OTA moves the sample into C2, and in the next p1 it holds the
// result on C3. The model keeps the charges of x and of the output, integrates them with a fixed step
// through a one-pole transconductor that follows the OTA's measured ID(VID) curve, and merges them at
// each phase edge as the switches do.
module alp_stage_model #(
  // Halving the step to 25 ps on tests/cases moved the step record's settling by 0.002 % and its held
  // outputs by under 0.01 uV, and a tone's held outputs by 0.3 uV, and it did as little with TAU_P at
  // 0.1 ns. The step must divide 50 ps, so every row of the step record falls on the integration grid.
  parameter real STEP = 50e-12
) (
  input  logic clk,
  input  real  vsensor_p,
  input  real  vsensor_n,
  output real  vo,
  output real  vx,
  output real  vs,
  output logic p1,
  output logic p1e,
  output logic p2,
  output logic p2e,
  output logic p0
);

`include "alp_stage_params.svh"

  localparam real PS_PER_S = 1e12;

  // Phases from the clock
  logic phase_p1 = 1'b1, phase_p1e = 1'b1, phase_p2 = 1'b0, phase_p2e = 1'b0, phase_p0 = 1'b0;

  assign p1 = phase_p1;
  assign p1e = phase_p1e;
  assign p2 = phase_p2;
  assign p2e = phase_p2e;
  assign p0 = phase_p0;

  always @(posedge clk) begin
    phase_p1e <= #(D_CLK_P1E_FALL * PS_PER_S) 1'b0;
    phase_p1 <= #(D_CLK_P1_FALL * PS_PER_S) 1'b0;
    phase_p0 <= #(D_CLK_P0_RISE * PS_PER_S) 1'b1;
    phase_p0 <= #((D_CLK_P0_RISE + P0_WIDTH) * PS_PER_S) 1'b0;
    phase_p2 <= #(D_CLK_P2_RISE * PS_PER_S) 1'b1;
    phase_p2e <= #(D_CLK_P2E_RISE * PS_PER_S) 1'b1;
  end

  always @(negedge clk) begin
    phase_p2e <= #(D_CLK_P2E_FALL * PS_PER_S) 1'b0;
    phase_p2 <= #(D_CLK_P2_FALL * PS_PER_S) 1'b0;
    phase_p1 <= #(D_CLK_P1_RISE * PS_PER_S) 1'b1;
    phase_p1e <= #(D_CLK_P1E_RISE * PS_PER_S) 1'b1;
  end

  // State, at rest in p1
  real t_state = 0.0;
  real Qx = 0.0, Qo = 0.0, q3 = 0.0, ig = 0.0;
  real vb_p = VCM_IN, vb_n = VCM_IN;
  bit loop = 1'b0, hold = 1'b1, track = 1'b1, top_held = 1'b1;
  real cxx = CX + C3, cxo = C3, coo = C3 + CL + CO, det = (CX + C3) * (C3 + CL + CO) - C3 * C3;

  initial begin
    vx = 0.0;
    vo = 0.0;
    vs = 0.0;
  end

  // Tables
  // The functions and tasks called on every step are static, because Icarus builds a new frame for each
  // call of an automatic one and ran twice as long. None of them waits, so no two calls overlap.
  int ota_index = 0, gain_index = 0, ron_index = 0;

  function real interpolate(input real x, input real x0, input real x1, input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Each lookup walks from its last segment, since the inputs move little per step
  function real ota_current(input real vid);
    int k;
    if (vid <= OTA_VID[0]) return OTA_ID[0];
    if (vid >= OTA_VID[OTA_POINTS - 1]) return OTA_ID[OTA_POINTS - 1];
    k = ota_index;
    while (vid < OTA_VID[k]) k--;
    while (vid > OTA_VID[k + 1]) k++;
    ota_index = k;
    return interpolate(vid, OTA_VID[k], OTA_VID[k + 1], OTA_ID[k], OTA_ID[k + 1]);
  endfunction

  function real gain_db(input real vod);
    int k;
    if (vod <= GAIN_VOD[0]) return GAIN_DB[0];
    if (vod >= GAIN_VOD[GAIN_POINTS - 1]) return GAIN_DB[GAIN_POINTS - 1];
    k = gain_index;
    while (vod < GAIN_VOD[k]) k--;
    while (vod > GAIN_VOD[k + 1]) k++;
    gain_index = k;
    return interpolate(vod, GAIN_VOD[k], GAIN_VOD[k + 1], GAIN_DB[k], GAIN_DB[k + 1]);
  endfunction

  function real ron_s1(input real level);
    int k;
    if (level <= RON_LEVEL[0]) return RON_S1[0];
    if (level >= RON_LEVEL[RON_POINTS - 1]) return RON_S1[RON_POINTS - 1];
    k = ron_index;
    while (level < RON_LEVEL[k]) k--;
    while (level > RON_LEVEL[k + 1]) k++;
    ron_index = k;
    return interpolate(level, RON_LEVEL[k], RON_LEVEL[k + 1], RON_S1[k], RON_S1[k + 1]);
  endfunction

  // Parameter checks, once the tables are filled
  function automatic bit rising_ota();
    for (int k = 1; k < OTA_POINTS; k++) if (!(OTA_VID[k] > OTA_VID[k - 1])) return 1'b0;
    return OTA_POINTS >= 2;
  endfunction

  function automatic bit rising_gain();
    for (int k = 1; k < GAIN_POINTS; k++) if (!(GAIN_VOD[k] > GAIN_VOD[k - 1])) return 1'b0;
    return GAIN_POINTS >= 2;
  endfunction

  function automatic bit rising_ron();
    for (int k = 1; k < RON_POINTS; k++) if (!(RON_LEVEL[k] > RON_LEVEL[k - 1])) return 1'b0;
    return RON_POINTS >= 2;
  endfunction

  initial begin
    #(0.5 * STEP * PS_PER_S);
    if (!(rising_ota() && rising_gain() && rising_ron()))
      $fatal(1, "alp_stage_model: OTA_VID, GAIN_VOD and RON_LEVEL must each hold two or more points in rising order");
    if (!(C1 > 0 && C2 > 0 && C3 > 0 && CL + CO > 0 && CX > 0 && CB > 0 && TAU_P > 0 && GM > 0 && T_CLK > 0))
      $fatal(1, "alp_stage_model: capacitances, TAU_P, GM and T_CLK must be positive");
  end

  // Charge equations
  //   loop (p2):  Qx = (C1 + C2 + CX) vx - C2 vo,  Qo = -C2 vx + (C2 + C3 + CL + CO) vo
  //   hold (p1):  Qx = (CX + C3) vx - C3 vo,       Qo = -C3 vx + (C3 + CL + CO) vo
  //   otherwise:  Qx = CX vx,                      Qo = (CL + CO) vo
  task configure();
    if (loop) begin
      cxx = C1 + C2 + CX;
      cxo = C2;
      coo = C2 + C3 + CL + CO;
    end else if (hold) begin
      cxx = CX + C3;
      cxo = C3;
      coo = C3 + CL + CO;
    end else begin
      cxx = CX;
      cxo = 0.0;
      coo = CL + CO;
    end
    det = cxx * coo - cxo * cxo;
  endtask

  function real x_level(input real qx, input real qo);
    return (coo * qx + cxo * qo) / det;
  endfunction

  function real out_level(input real qx, input real qo);
    return (cxo * qx + cxx * qo) / det;
  endfunction

  // OTA: TAU_P d(ig)/dt = F(VID) - ig,  dQo/dt = ig - GO(vo) vo
  function real output_conductance(input real vod);
    return GM / 10.0 ** (gain_db(vod) / 20.0);
  endfunction

  task rates(input real gate, input real qo, input real go, output real dgate, output real dqo);
    dgate = (ota_current(VOS - x_level(Qx, qo)) - gate) / TAU_P;
    dqo = gate - go * out_level(Qx, qo);
  endtask

  // Sampling: C dvb/dt = (vsensor - vb) / (R_SOURCE + R_S1(vb)), solved exactly over the step
  function real tracked(input real vb, input real vsensor, input real c, input real h);
    return vsensor + (vb - vsensor) * $exp(-h / (c * (R_SOURCE + ron_s1(vb))));
  endfunction

  // Heun steps up to t (in ps). GO is held over each step, since its part of the output current is
  // three orders below the OTA's.
  task advance(input real t);
    real h, c, go, k1_gate, k1_qo, k2_gate, k2_qo;
    while (t - t_state > 1e-6) begin
      h = (t - t_state < STEP * PS_PER_S ? t - t_state : STEP * PS_PER_S) / PS_PER_S;

      if (track) begin
        c = top_held ? C1 + CB : CB;
        vb_p = tracked(vb_p, vsensor_p, c, h);
        vb_n = tracked(vb_n, vsensor_n, c, h);
      end

      go = output_conductance(out_level(Qx, Qo));
      rates(ig, Qo, go, k1_gate, k1_qo);
      rates(ig + h * k1_gate, Qo + h * k1_qo, go, k2_gate, k2_qo);
      ig += 0.5 * h * (k1_gate + k2_gate);
      Qo += 0.5 * h * (k1_qo + k2_qo);
      t_state += h * PS_PER_S;
    end
    t_state = t;
    vx = x_level(Qx, Qo);
    vo = out_level(Qx, Qo);
  endtask

  // Switch events, each after the state has reached the edge
  task reconfigure();
    configure();
    vx = x_level(Qx, Qo);
    vo = out_level(Qx, Qo);
  endtask

  // x keeps only CX and the output only CL + CO, both at their levels
  task release_plates();
    Qx = CX * vx;
    Qo = (CL + CO) * vo;
  endtask

  task switch_phases();
    if (top_held && !phase_p1e) vs = vb_p - vb_n;
    track = phase_p1;
    top_held = phase_p1e;
    if (phase_p2) begin
      vb_p = VCM_IN;
      vb_n = VCM_IN;
    end

    if (hold && !phase_p1) begin
      q3 = C3 * (vx - vo);
      release_plates();
      hold = 1'b0;
      reconfigure();
    end
    if (loop && !phase_p2e) begin
      q3 = -C3 * vo;
      release_plates();
      loop = 1'b0;
      reconfigure();
    end
    if (phase_p0) begin
      Qx = 0.0;
      reconfigure();
    end

    if (!hold && phase_p1) begin
      Qx = CX * vx + q3;
      Qo = (CL + CO) * vo - q3;
      hold = 1'b1;
      reconfigure();
    end
    if (!loop && phase_p2 && phase_p2e) begin
      Qx = -C1 * vs + CX * vx;
      Qo = (CL + CO) * vo - q3;
      loop = 1'b1;
      reconfigure();
    end
  endtask

  always @(phase_p1 or phase_p1e or phase_p2 or phase_p2e or phase_p0) begin
    advance($realtime);
    switch_phases();
  end

  initial forever begin
    #(STEP * PS_PER_S);
    advance($realtime);
  end

endmodule

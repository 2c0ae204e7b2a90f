// Ardenz real-number model

`timescale 1ns / 1ps

module ardenz_model #(
  // DAC group ratios, charge over units x unit charge
  parameter real Ratio1        = 1.0,
  parameter real Ratio2        = 1.0,
  parameter real Ratio4        = 1.0,
  parameter real Ratio8        = 1.0,
  parameter real Ratio16       = 1.0,
  parameter real FeedbackRatio = 1.0,
  parameter real GuardRatio    = 1.0,

  // Integrator 1, differential volts
  parameter real Gain1         = 1.0e15,
  parameter real Load1         = 17.5,   // assumption: summing-node capacitance over Cint1, design value
  parameter real StepGain1     = 0.5,    // y1 per volt of the period's DAC input, Cs/Cint1 by design
  parameter real Offset1       = 0.0,    // DAC input of zero drift per period, both halves
  parameter real Leak1         = 0.0,    // loss per period beyond the finite-gain pole
  parameter real Swing1        = 1.0e3,
  parameter real Reset1        = 0.0,

  // Integrator 2
  parameter real Gain2         = 1.0e15,
  parameter real A2            = 0.5,
  parameter real Offset2       = 0.0,    // y1 of zero drift per period
  parameter real Swing2        = 1.0e3,
  parameter real Reset2        = 0.0,

  // Comparator, on y1 + y2
  parameter real CmpOffset     = 0.0,

  // Phase edges after a CLKA edge, ns
  parameter real EdgeDelay     = 10.0    // assumption: any delay well inside a phase gives the same decisions
) (
  input  logic       en,
  input  logic       clka,
  input  logic       rst1,
  input  logic       rst2,
  input  logic [4:0] code,
  input  logic       guard,
  input  logic       fine,
  input  logic       pre,
  input  real        vbel,
  input  real        vbeh,
  output logic       dout,
  output logic       swap
);

  // Controls as held by the phase latches
  logic       rst1_held;
  logic       rst2_held;
  logic [4:0] code_held;
  logic       guard_held;
  logic       fine_held;
  logic       feedback;

  real y1;
  real y2;
  real y1_sampled;

  // Core outputs as phase 1 left them on the DAC plates
  real vbel_phase1;
  real vbeh_phase1;

  // Finite-gain pole of each integrator
  real pole1;
  real pole2;

  initial begin
    pole1 = (1.0 - Leak1) * (1.0 + 1.0 / Gain1) / (1.0 + (1.0 + Load1) / Gain1);
    pole2 = (1.0 + 1.0 / Gain2) / (1.0 + (1.0 + A2) / Gain2);
    y1 = 0.0;
    y2 = 0.0;
    y1_sampled = 0.0;
    vbel_phase1 = 0.0;
    vbeh_phase1 = 0.0;
    rst1_held = 1'b0;
    rst2_held = 1'b0;
    code_held = '0;
    guard_held = 1'b0;
    fine_held = 1'b0;
    feedback = 1'b0;
    dout = 1'b0;
    swap = 1'b1;
  end

  function automatic real clip(input real value, input real limit);
    if (value > limit)
      return limit;
    if (value < -limit)
      return -limit;
    return value;
  endfunction

  // Charge of both DAC halves over Cs, in volts, at the end of phase 2.
  // Phase 1 (state A) puts QA on VBEL and QB on VBEH, phase 2 the other way
  // round, so the + half's units carry QA's dVbe and the - half's QB's.
  function automatic real dac_input();
    real units;
    real vbe_a;
    real vbe_b;
    real dvbe_a;
    real dvbe_b;
    units = Ratio16 * 16.0 * code_held[4] + Ratio8 * 8.0 * code_held[3] + Ratio4 * 4.0 * code_held[2]
          + Ratio2 * 2.0 * code_held[1] + Ratio1 * code_held[0]
          + GuardRatio * 0.5 * guard_held
          + FeedbackRatio * 2.0 * (fine_held & feedback);
    vbe_a = vbel_phase1;
    vbe_b = vbel;
    dvbe_a = vbeh - vbel_phase1;
    dvbe_b = vbeh_phase1 - vbel;
    return (vbe_a + vbe_b) - units * (dvbe_a + dvbe_b);
  endfunction

  // Pair swap, set in phase 2 and cleared in phase 1, so it rests high while
  // the clock is held low. It moves half an edge delay after CLKA, before the
  // model samples the core.
  always @(clka) begin
    #(EdgeDelay / 2);
    swap = !clka;
  end

  // Precharge and power-down hold both outputs on VCM
  always @(posedge pre or negedge en) begin
    y1 = 0.0;
    y2 = 0.0;
  end

  // End of phase 2: sample y1, strobe, then phase 1
  always @(posedge clka) begin
    if (en && !pre) begin
      y1_sampled = y1;
      dout <= (y1 + y2 > CmpOffset);

      // Phase latches pass the controls and the decision once PH1 rises, after
      // the logic has moved them on this same edge
      #(EdgeDelay);
      rst1_held = rst1;
      rst2_held = rst2;
      code_held = code;
      guard_held = guard;
      fine_held = fine;
      feedback = dout;
      vbel_phase1 = vbel;
      vbeh_phase1 = vbeh;

      // Integrator 1 resets with its OTA in unity gain, or holds on Cint1
      if (rst1_held)
        y1 = Reset1;

      // Integrator 2 takes half of y1 from the last phase 2, or resets
      if (rst2_held)
        y2 = Reset2;
      else
        y2 = clip(pole2 * y2 + A2 * (y1_sampled - Offset2), Swing2);
    end
  end

  // Phase 2: integrator 1 takes the DAC charge
  always @(negedge clka) begin
    if (en && !pre) begin
      #(EdgeDelay);
      y1 = clip(pole1 * y1 + StepGain1 * (dac_input() - Offset1), Swing1);
    end
  end

endmodule

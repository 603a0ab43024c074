// ----------------------------------------------------------------------
// rectifier.sv
// Timed real-number model of the rectifier macro
// ----------------------------------------------------------------------
// With x = VIN - VCM - OFFSET, the outputs settle towards
//   FW = VCM + GAIN * abs(x)    + E_FW
//   HP = VCM + GAIN * max(x, 0) + E_HP
//   HN = VCM + GAIN * min(x, 0) + E_HN
// through one pole of time constant TAU. They are held at VCM while PD is
// high and for T_WAKE after PD falls.

`timescale 1ns / 1ps

module rectifier #(
  parameter real GAIN   = 1.0,     // V/V
  parameter real OFFSET = 0.0,     // V, referred to the input
  parameter real E_FW   = 0.0,     // V, standing-current error at FW
  parameter real E_HP   = 0.0,     // V, at HP
  parameter real E_HN   = 0.0,     // V, at HN
  parameter real T_WAKE = 2000.0,  // ns, power-up delay after PD falls
  parameter real TAU    = 20.0,    // ns, output time constant
  parameter real STEP   = 1.0      // ns, evaluation step
) (
  input  real  VIN,
  input  real  VCM,
  input  logic PD,
  output real  HP,
  output real  HN,
  output real  FW
);

  // ----------------------------------------------------------------------
  // Power-down and power-up delay
  // ----------------------------------------------------------------------
  // The delay restarts at every step that PD is high, so a release is
  // seen by the step loop alone and never races the PD edge.
  realtime wake_at = T_WAKE;
  logic    awake   = 1'b0;

  // ----------------------------------------------------------------------
  // Rectified targets through the output pole
  // ----------------------------------------------------------------------
  // The pole is stepped exactly for a held input, so the mean of a
  // rectified waveform does not depend on STEP.
  real x;
  real fw_dev = 0.0;
  real hp_dev = 0.0;
  real hn_dev = 0.0;
  real decay;

  initial decay = $exp(-STEP / TAU);

  always #(STEP) begin
    if (PD)
      wake_at = $realtime + T_WAKE;
    awake = !PD && ($realtime >= wake_at);
    x     = VIN - VCM - OFFSET;
    if (awake) begin
      fw_dev = decay * fw_dev + (1.0 - decay) * (GAIN * (x < 0.0 ? -x : x) + E_FW);
      hp_dev = decay * hp_dev + (1.0 - decay) * (GAIN * (x > 0.0 ?  x : 0.0) + E_HP);
      hn_dev = decay * hn_dev + (1.0 - decay) * (GAIN * (x < 0.0 ?  x : 0.0) + E_HN);
    end else begin
      fw_dev = 0.0;
      hp_dev = 0.0;
      hn_dev = 0.0;
    end
  end

  assign FW = VCM + fw_dev;
  assign HP = VCM + hp_dev;
  assign HN = VCM + hn_dev;

endmodule

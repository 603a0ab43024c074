// ----------------------------------------------------------------------
// rectifier.sv
// Timed real-number model of the rectifier macro
// ----------------------------------------------------------------------
// With x = IN - VCM - OFFSET, the conveyor's current through its high-
// frequency lead and the Z node's crossing lag,
//   xl  = x + T_LEAD * d/dt(x through the pole TAU)
//   x_z moves towards xl with time constant T_CROSS * X_CROSS / sqrt(x_z^2 + X_CROSS^2)
// and the rounded half-waves
//   r = sqrt(x_z^2 + V_ROUND^2),  p = (r + x_z) / 2,  n = (x_z - r) / 2
// the outputs settle towards
//   HP = VCM + GAIN_P * p                + E_HP
//   HN = VCM + GAIN_N * n                + E_HN
//   FW = VCM + (1 + TRIM_STEP * k) * (GAIN_P * p - GAIN_N * n + E_FW)
// with k the two's complement value of TRIM3..TRIM0, through one pole of
// time constant TAU, clipped at the rails. They are held at VCM while PD
// is high, unknown, or the supply is below 3.0 V, and for T_WAKE after
// that ends. FW alone is held at VCM while any TRIM bit is unknown.

`timescale 1ns / 1ps

`include "rectifier_tt.svh"

// A parameter file written before the gain trim has no step, so the
// nominal 0.4% stands in for it.
`ifndef RECTIFIER_TT_TRIM_STEP
`define RECTIFIER_TT_TRIM_STEP 0.004
`endif

module rectifier #(
  parameter real GAIN_P    = `RECTIFIER_TT_GAIN_P,    // V/V, positive lobe
  parameter real GAIN_N    = `RECTIFIER_TT_GAIN_N,    // V/V, negative lobe
  parameter real OFFSET    = `RECTIFIER_TT_OFFSET,    // V, referred to the input
  parameter real E_FW      = `RECTIFIER_TT_E_FW,      // V, standing-current error at FW
  parameter real E_HP      = `RECTIFIER_TT_E_HP,      // V, at HP
  parameter real E_HN      = `RECTIFIER_TT_E_HN,      // V, at HN
  parameter real V_ROUND   = `RECTIFIER_TT_V_ROUND,   // V, rounding of the transfer at zero input
  parameter real X_CROSS   = `RECTIFIER_TT_X_CROSS,   // V, input span of the Z node's crossing
  parameter real T_CROSS   = `RECTIFIER_TT_T_CROSS,   // ns, Z node time constant at zero input
  parameter real T_LEAD    = `RECTIFIER_TT_T_LEAD,    // ns, conveyor lead before the steering
  parameter real TAU       = `RECTIFIER_TT_TAU,       // ns, output time constant
  parameter real T_WAKE    = `RECTIFIER_TT_T_WAKE,    // ns, power-up delay
  parameter real TRIM_STEP = `RECTIFIER_TT_TRIM_STEP, // V/V, FW gain for each step of TRIM
  parameter real STEP      = 1.0                      // ns, evaluation step
) (
  input  real  VDD,
  input  real  VSS,
  input  real  VCM,
  input  real  IN,
  input  logic PD,
  input  logic TRIM3,
  input  logic TRIM2,
  input  logic TRIM1,
  input  logic TRIM0,
  output real  HP,
  output real  HN,
  output real  FW
);

  localparam real SUPPLY_MIN = 3.0;
  localparam real SUPPLY_MAX = 3.6;

  // ----------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------
  realtime    wake_at      = T_WAKE;
  logic       awake        = 1'b0;
  logic       pd_unknown   = 1'b0;
  logic       supply_bad   = 1'b0;
  logic       trim_unknown = 1'b0;
  logic [3:0] trim;
  integer     code;
  real        trim_gain;
  real        supply;
  real        x;
  real        x_slow       = 0.0;
  real        x_lead;
  real        x_z          = 0.0;
  real        tau_z;
  real        r;
  real        p;
  real        n;
  real        fw_dev       = 0.0;
  real        hp_dev       = 0.0;
  real        hn_dev       = 0.0;
  real        decay;

  initial decay = $exp(-STEP / TAU);

  assign trim = {TRIM3, TRIM2, TRIM1, TRIM0};

  function automatic real clip(input real value, input real low, input real high);
    clip = value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real follow(input real state, input real target, input real time_constant);
    follow = target + (state - target) * $exp(-STEP / time_constant);
  endfunction

  // ----------------------------------------------------------------------
  // Warnings
  // ----------------------------------------------------------------------
  // Each is given once on entering its condition, not at every step.
  always #(STEP) begin
    supply = VDD - VSS;
    if ((PD !== 1'b0 && PD !== 1'b1) && !pd_unknown)
      $warning("rectifier: PD is %b, outputs held at VCM", PD);
    pd_unknown = PD !== 1'b0 && PD !== 1'b1;
    if (PD === 1'b0 && (supply < SUPPLY_MIN || supply > SUPPLY_MAX) && !supply_bad)
      $warning("rectifier: supply %.3f V is outside %.1f to %.1f V", supply, SUPPLY_MIN, SUPPLY_MAX);
    supply_bad = PD === 1'b0 && (supply < SUPPLY_MIN || supply > SUPPLY_MAX);
    if ($isunknown(trim) && !trim_unknown)
      $warning("rectifier: TRIM is %b, FW held at VCM", trim);
    trim_unknown = $isunknown(trim);
  end

  // ----------------------------------------------------------------------
  // Power-up delay and the equations
  // ----------------------------------------------------------------------
  // The delay restarts at every step that the macro is held, so a release
  // is seen by the step loop alone and never races the PD edge. Every state
  // is stepped exactly for a held input, so the means do not depend on STEP
  // and the fast end of the crossing lag stays stable.
  always #(STEP) begin
    if (PD !== 1'b0 || VDD - VSS < SUPPLY_MIN)
      wake_at = $realtime + T_WAKE;
    awake = $realtime >= wake_at;
    x     = IN - VCM - OFFSET;

    // FW gain trim
    code      = $isunknown(trim) ? 0 : $signed(trim);
    trim_gain = 1.0 + TRIM_STEP * code;

    if (awake) begin
      // lead, crossing lag and rounded half-waves
      x_lead = x + T_LEAD / TAU * (x - x_slow);
      x_slow = follow(x_slow, x, TAU);
      tau_z  = T_CROSS * X_CROSS / $sqrt(x_z * x_z + X_CROSS * X_CROSS);
      x_z    = follow(x_z, x_lead, tau_z);
      r      = $sqrt(x_z * x_z + V_ROUND * V_ROUND);
      p      = (r + x_z) / 2.0;
      n      = (x_z - r) / 2.0;

      // output pole
      hp_dev = decay * hp_dev + (1.0 - decay) * (GAIN_P * p + E_HP);
      hn_dev = decay * hn_dev + (1.0 - decay) * (GAIN_N * n + E_HN);
      if ($isunknown(trim))
        fw_dev = 0.0;
      else
        fw_dev = decay * fw_dev + (1.0 - decay) * trim_gain * (GAIN_P * p - GAIN_N * n + E_FW);
    end else begin
      x_slow = x;
      x_z    = x;
      fw_dev = 0.0;
      hp_dev = 0.0;
      hn_dev = 0.0;
    end
  end

  assign FW = clip(VCM + fw_dev, VSS, VDD);
  assign HP = clip(VCM + hp_dev, VSS, VDD);
  assign HN = clip(VCM + hn_dev, VSS, VDD);

endmodule

// ----------------------------------------------------------------------
// rectifier_tb.sv
// Sine stimulus and output record for the model
// ----------------------------------------------------------------------
// The stimulus is that of the transistor benches. The supply ramps from
// 0 V in T_RAMP with PD high, PD falls at T_RELEASE, and a sine starting at
// zero phase runs about the mid-supply source, which feeds the VCM pin
// through R_VCM. Every SAMPLE ns the outputs less the VCM pin are written
// to rectifier_tb.dat as "t fw hp hn" in seconds and volts.

`timescale 1ns / 1ps

`include "rectifier_tt.svh"

module rectifier_tb #(
  parameter real AMP       = 0.1,       // V peak
  parameter real FREQ      = 50e3,      // Hz
  parameter real VDD       = 3.3,       // V
  parameter real T_RAMP    = 1000.0,    // ns
  parameter real T_RELEASE = 20000.0,   // ns
  parameter real T_STOP    = 81000.0,   // ns
  parameter real SAMPLE    = 10.0,      // ns
  parameter real R_VCM     = 10.0,      // ohm, VCM source resistance
  parameter real R_LOAD    = 10e3,      // ohm, Rin and each output load
  parameter real GAIN_P    = `RECTIFIER_TT_GAIN_P,
  parameter real GAIN_N    = `RECTIFIER_TT_GAIN_N,
  parameter real OFFSET    = `RECTIFIER_TT_OFFSET,
  parameter real E_FW      = `RECTIFIER_TT_E_FW,
  parameter real E_HP      = `RECTIFIER_TT_E_HP,
  parameter real E_HN      = `RECTIFIER_TT_E_HN,
  parameter real V_ROUND   = `RECTIFIER_TT_V_ROUND,
  parameter real X_CROSS   = `RECTIFIER_TT_X_CROSS,
  parameter real T_CROSS   = `RECTIFIER_TT_T_CROSS,
  parameter real T_LEAD    = `RECTIFIER_TT_T_LEAD,
  parameter real TAU       = `RECTIFIER_TT_TAU,
  parameter real T_WAKE    = `RECTIFIER_TT_T_WAKE,
  parameter real TRIM_STEP = `RECTIFIER_TT_TRIM_STEP,
  parameter logic [3:0] TRIM = 4'b0000  // TRIM3..TRIM0, two's complement
);

  real  vdd;
  real  mid;
  real  vin;
  real  vcm;
  logic pd;
  real  hp;
  real  hn;
  real  fw;
  integer dump;

  rectifier #(
    .GAIN_P(GAIN_P), .GAIN_N(GAIN_N), .OFFSET(OFFSET),
    .E_FW(E_FW), .E_HP(E_HP), .E_HN(E_HN),
    .V_ROUND(V_ROUND), .X_CROSS(X_CROSS), .T_CROSS(T_CROSS), .T_LEAD(T_LEAD),
    .TAU(TAU), .T_WAKE(T_WAKE), .TRIM_STEP(TRIM_STEP)
  ) dut (
    .VDD(vdd), .VSS(0.0), .VCM(vcm), .IN(vin), .PD(pd),
    .TRIM3(TRIM[3]), .TRIM2(TRIM[2]), .TRIM1(TRIM[1]), .TRIM0(TRIM[0]),
    .HP(hp), .HN(hn), .FW(fw)
  );

  // ----------------------------------------------------------------------
  // Supply, power-down and sine
  // ----------------------------------------------------------------------
  // The sources are updated halfway between the model's 1 ns steps, so the
  // two never race. Rin and the three loads return their currents through
  // the VCM pin, which therefore sits R_VCM / R_LOAD times the sum of the
  // input and the outputs above the mid-supply source, as in the transistor
  // benches. The outputs of the last step are used.
  localparam real PI = 3.14159265358979323846;

  initial begin
    pd  = 1'b1;
    vdd = 0.0;
    mid = 0.0;
    vcm = 0.0;
    vin = 0.0;
    #0.5;
    forever begin
      vdd = $realtime < T_RAMP ? VDD * $realtime / T_RAMP : VDD;
      mid = vdd / 2.0;
      vin = mid + AMP * $sin(2.0 * PI * FREQ * $realtime * 1e-9);
      vcm = mid + R_VCM / R_LOAD * ((vin - vcm) + (hp - vcm) + (hn - vcm) + (fw - vcm));
      pd  = $realtime < T_RELEASE ? 1'b1 : 1'b0;
      #1.0;
    end
  end

  // ----------------------------------------------------------------------
  // Record
  // ----------------------------------------------------------------------
  initial begin
    dump = $fopen("rectifier_tb.dat", "w");
    if (dump == 0) begin
      $display("rectifier_tb: cannot write rectifier_tb.dat");
      $finish;
    end
    #0.25;
    forever begin
      $fwrite(dump, "%.6e %.9e %.9e %.9e\n", ($realtime - 0.25) * 1e-9, fw - vcm, hp - vcm, hn - vcm);
      if ($realtime >= T_STOP) begin
        $fclose(dump);
        $finish;
      end
      #(SAMPLE);
    end
  end

endmodule

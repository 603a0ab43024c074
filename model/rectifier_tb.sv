// ----------------------------------------------------------------------
// rectifier_tb.sv
// Sine stimulus and output record for the model
// ----------------------------------------------------------------------
// The stimulus is that of the transistor benches: a sine about VCM = VDD/2
// starting at zero phase, PD released at T_RELEASE. Every SAMPLE ns the
// outputs less VCM are written to rectifier_tb.dat as "t fw hp hn" in
// seconds and volts, for the same measurements as the transistor record.

`timescale 1ns / 1ps

module rectifier_tb #(
  parameter real AMP       = 0.1,       // V peak
  parameter real FREQ      = 50e3,      // Hz
  parameter real VDD       = 3.3,       // V
  parameter real T_RELEASE = 10000.0,   // ns
  parameter real T_STOP    = 101000.0,  // ns
  parameter real SAMPLE    = 10.0,      // ns
  parameter real GAIN      = 1.0,
  parameter real OFFSET    = 0.0,
  parameter real E_FW      = 0.0,
  parameter real E_HP      = 0.0,
  parameter real E_HN      = 0.0,
  parameter real T_WAKE    = 2000.0,
  parameter real TAU       = 20.0
);

  real  vin;
  real  vcm;
  logic pd;
  real  hp;
  real  hn;
  real  fw;
  integer dump;

  rectifier #(
    .GAIN(GAIN), .OFFSET(OFFSET), .E_FW(E_FW), .E_HP(E_HP), .E_HN(E_HN),
    .T_WAKE(T_WAKE), .TAU(TAU)
  ) dut (
    .VIN(vin), .VCM(vcm), .PD(pd), .HP(hp), .HN(hn), .FW(fw)
  );

  // ----------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------
  // The sine is updated halfway between the model's 1 ns steps, so the two
  // never race.
  localparam real PI = 3.14159265358979323846;

  initial begin
    vcm = VDD / 2.0;
    vin = vcm;
    pd  = 1'b1;
    #(T_RELEASE) pd = 1'b0;
  end

  initial begin
    #0.5;
    forever begin
      vin = vcm + AMP * $sin(2.0 * PI * FREQ * $realtime * 1e-9);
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

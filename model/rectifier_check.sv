// ----------------------------------------------------------------------
// rectifier_check.sv
// Self-checking bench of the model's pins and equations
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module rectifier_check;

  localparam real GAIN_P    = 1.1;
  localparam real GAIN_N    = 0.9;
  localparam real OFFSET    = 1e-3;
  localparam real E_FW      = 0.2e-3;
  localparam real E_HP      = 0.1e-3;
  localparam real E_HN      = -0.3e-3;
  localparam real V_ROUND   = 0.1e-3;
  localparam real T_WAKE    = 3000.0;
  localparam real TRIM_STEP = 0.005;
  localparam real TOL       = 1e-6;

  real        vdd;
  real        vss;
  real        vcm;
  real        vin;
  logic       pd;
  logic [3:0] trim;
  real        hp;
  real        hn;
  real        fw;
  integer     passed = 0;
  integer     failed = 0;

  rectifier #(
    .GAIN_P(GAIN_P), .GAIN_N(GAIN_N), .OFFSET(OFFSET), .E_FW(E_FW), .E_HP(E_HP), .E_HN(E_HN),
    .V_ROUND(V_ROUND), .X_CROSS(0.1e-3), .T_CROSS(400.0), .T_LEAD(50.0), .TAU(40.0), .T_WAKE(T_WAKE),
    .TRIM_STEP(TRIM_STEP)
  ) dut (
    .VDD(vdd), .VSS(vss), .VCM(vcm), .IN(vin), .PD(pd),
    .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
    .HP(hp), .HN(hn), .FW(fw)
  );

  // ----------------------------------------------------------------------
  // Expected settled outputs about VCM
  // ----------------------------------------------------------------------
  function automatic real half_p(input real input_dev);
    real x;
    x = input_dev - OFFSET;
    half_p = ($sqrt(x * x + V_ROUND * V_ROUND) + x) / 2.0;
  endfunction

  function automatic real half_n(input real input_dev);
    real x;
    x = input_dev - OFFSET;
    half_n = (x - $sqrt(x * x + V_ROUND * V_ROUND)) / 2.0;
  endfunction

  // FW gain of the trim code, two's complement
  function automatic real trim_gain(input logic [3:0] bits);
    integer code;
    code = bits[2:0];
    if (bits[3])
      code = code - 8;
    trim_gain = 1.0 + TRIM_STEP * code;
  endfunction

  task automatic check(input string name, input real got, input real expected);
    if (got - expected <= TOL && expected - got <= TOL) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL %s: %.9f V, expected %.9f V", name, got, expected);
    end
  endtask

  task automatic settled(input string name, input real input_dev);
    vin = vcm + input_dev;
    #(20000);
    check({name, " HP"}, hp - vcm, GAIN_P * half_p(input_dev) + E_HP);
    check({name, " HN"}, hn - vcm, GAIN_N * half_n(input_dev) + E_HN);
    check({name, " FW"}, fw - vcm,
          trim_gain(trim) * (GAIN_P * half_p(input_dev) - GAIN_N * half_n(input_dev) + E_FW));
  endtask

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------
  // Changes are made halfway between the model's 1 ns steps.
  initial begin
    vdd  = 0.0;
    vss  = 0.0;
    vcm  = 0.0;
    vin  = 0.0;
    pd   = 1'b1;
    trim = 4'b0000;
    #0.5;

    // supply up with PD high: held at VCM
    vdd = 3.3;
    vcm = 1.65;
    vin = 1.70;
    #5000;
    check("held in power-down FW", fw, vcm);
    check("held in power-down HP", hp, vcm);
    check("held in power-down HN", hn, vcm);

    // release: held for T_WAKE, then awake
    pd = 1'b0;
    #(T_WAKE - 10.0);
    check("held in the power-up delay FW", fw, vcm);
    #1000;
    check("awake after the power-up delay HP", hp - vcm > 0.04 ? 1.0 : 0.0, 1.0);

    // transfer on each lobe, near zero and at the vertex
    settled("positive 20 mV", 20e-3);
    settled("negative 20 mV", -20e-3);
    settled("positive 0.2 mV", 0.2e-3);
    settled("at the vertex", OFFSET);
    settled("negative 5 mV", -5e-3);

    // lobes with their own gains
    check("lobe gains differ", ((fw - vcm) - E_FW) / (5e-3 + OFFSET) < 0.95 ? 1.0 : 0.0, 1.0);

    // FW trim at both ends of the range and one code between
    trim = 4'b1000;
    settled("trim 1000 positive 20 mV", 20e-3);
    settled("trim 1000 negative 20 mV", -20e-3);
    trim = 4'b0111;
    settled("trim 0111 positive 20 mV", 20e-3);
    settled("trim 0111 negative 20 mV", -20e-3);
    trim = 4'b1101;
    settled("trim 1101 positive 20 mV", 20e-3);

    // TRIM unknown: warned, FW held at VCM, HP and HN still follow
    trim = 4'b1x01;
    #2000;
    check("FW held with TRIM unknown", fw, vcm);
    check("HP follows with TRIM unknown", hp - vcm, GAIN_P * half_p(20e-3) + E_HP);
    check("HN follows with TRIM unknown", hn - vcm, GAIN_N * half_n(20e-3) + E_HN);
    trim = 4'bzzzz;
    #1000;
    check("FW held with TRIM floating", fw, vcm);
    trim = 4'b0000;
    settled("positive 20 mV after TRIM unknown", 20e-3);

    // clipped at the rails
    vin = vcm + 2.0;
    #2000;
    check("FW clipped at VDD", fw, vdd);
    check("HP clipped at VDD", hp, vdd);
    vin = vcm - 2.0;
    #2000;
    check("HN clipped at VSS", hn, vss);
    check("FW clipped at VDD on the negative side", fw, vdd);

    // PD unknown: warned and held, then the power-up delay again
    vin = vcm + 20e-3;
    #2000;
    pd = 1'bx;
    #1000;
    check("held with PD unknown FW", fw, vcm);
    check("held with PD unknown HN", hn, vcm);
    pd = 1'bz;
    #1000;
    check("held with PD floating FW", fw, vcm);
    pd = 1'b0;
    #(T_WAKE - 10.0);
    check("held in the power-up delay after PD unknown", fw, vcm);
    #2000;
    settled("positive 20 mV after PD unknown", 20e-3);

    // supply below 3.0 V: warned and held; above 3.6 V: warned only
    vdd = 2.9;
    #1000;
    check("held with the supply low", fw, vcm);
    vdd = 3.3;
    #1000;
    vdd = 3.7;
    #(T_WAKE + 2000.0);
    settled("positive 20 mV at 3.7 V", 20e-3);
    vdd = 3.3;

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

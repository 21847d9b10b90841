// ulu-fold model testbench, known answers
`timescale 1ns / 1ps

module ulu_fold_tb;

  logic [3:0] trim;
  real rf_dbm, vdd, if_amp, gain_db;
  logic valid;
  string params;
  int checks = 0;

  ulu_fold_model dut (.trim, .rf_dbm, .vdd, .if_amp, .gain_db, .valid);

  task automatic expect_near(input string what, input real got, input real want, input real tol);
    if (!valid || got != got) $fatal(1, "%s: unknown output (valid %b, value %g)", what, valid, got);
    if (got > want + tol || got < want - tol) $fatal(1, "%s: %.6f, expected %.6f", what, got, want);
    checks++;
  endtask

  task automatic apply(input logic [3:0] code, input real level, input real supply);
    trim = code;
    rf_dbm = level;
    vdd = supply;
    #1;
  endtask

  real small_db, p1db, previous;

  initial begin
    // Nothing loaded: no output
    apply(4'b1000, -30.0, 1.2);
    if (valid !== 1'b0 || gain_db == gain_db) $fatal(1, "output before the parameters are loaded");
    checks++;

    if (!$value$plusargs("params=%s", params)) $fatal(1, "give +params=FILE");
    dut.load(params);

    // g_ref 7 dB, p 0.6, 2 dB/V, c3 6.25 /V^2 (A_IIP3 0.4 V), k_in 0.8
    // 1111: 7 + 12 log10(27/12) = 11.2262; -30 dBm is 16 mV at the pins, 1 - c3 A^2 = 0.9984
    apply(4'b1111, -30.0, 1.2);
    expect_near("gain 1111 -30 dBm", gain_db, 11.2123, 1e-3);
    expect_near("IF 1111 -30 dBm", if_amp, 0.058175, 1e-5);

    // 0000 at 1.32 V: 7 + 2 x 0.12 - 0.0139
    apply(4'b0000, -30.0, 1.32);
    expect_near("gain 0000 1.32 V", gain_db, 7.2261, 1e-3);

    // 0 dBm drives past the cubic's peak (0.2309 V): IF held at g0 x 2/3 x 0.2309
    apply(4'b1000, 0.0, 1.2);
    expect_near("IF 1000 0 dBm", if_amp, 0.468293, 1e-5);

    // Input P1dB: A^2 = (1 - 10^(-1/20)) / c3, 0.1319 V at the pins, -11.677 dBm
    apply(4'b1000, -80.0, 1.2);
    small_db = gain_db;
    expect_near("small-signal gain 1000", small_db, 9.6622, 1e-3);
    p1db = -80.0;
    while (gain_db > small_db - 1.0 && rf_dbm < 10.0) apply(4'b1000, rf_dbm + 0.001, 1.2);
    p1db = rf_dbm;
    expect_near("input P1dB", p1db, -11.677, 2e-3);

    // Gain rises with every code step
    apply(4'b0000, -30.0, 1.2);
    previous = gain_db;
    for (int code = 1; code < 16; code++) begin
      apply(code[3:0], -30.0, 1.2);
      if (!(gain_db > previous)) $fatal(1, "gain at code %0d not above code %0d", code, code - 1);
      previous = gain_db;
      checks++;
    end

    // An unknown trim bit gives no output
    apply(4'b10x0, -30.0, 1.2);
    if (valid !== 1'b0 || gain_db == gain_db || if_amp == if_amp)
      $fatal(1, "an unknown trim bit gave an output");
    checks++;

    $display("model testbench: %0d checks passed", checks);
    $finish;
  end

endmodule

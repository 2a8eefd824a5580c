`timescale 1ps / 1fs

// self-checking bench on the known-answer tables of tests/cases/vco_fit_known.sv
module vco_model_tb;
  localparam real PI = 3.14159265358979;
  localparam real L = 2.0e-9;
  // aac low drives 3.6 mA against the fit point's 3 mA, at 0.02 pF per mA
  localparam real OPEN_C = 0.012e-12;

  logic en = 1'b0;
  logic open_loop = 1'b0;
  logic closed_loop = 1'b1;
  logic [2:0] band = 3'b000;
  real vtune = 0.4;
  real vdd = 1.8;
  real outp, outn, amplitude, frequency;
  real outp_lossless, outn_lossless, amplitude_lossless, frequency_lossless;
  real control, control_lossless;
  real outp_slow, outn_slow, amplitude_slow, frequency_slow, control_slow;
  real outp_quick, outn_quick, amplitude_quick, frequency_quick, control_quick;
  real differential, differential_lossless, differential_slow;
  int passed = 0;
  int failed = 0;

  vco dut (.en, .aac(open_loop), .band, .vtune, .vdd, .outp, .outn, .amplitude, .frequency, .control);
  vco #(.R_SERIES(0.0)) lossless (.en, .aac(open_loop), .band, .vtune, .vdd, .outp(outp_lossless), .outn(outn_lossless),
                                  .amplitude(amplitude_lossless), .frequency(frequency_lossless), .control(control_lossless));

  // regulated, at the fitted integrator rate and at four times it
  vco slow (.en, .aac(closed_loop), .band, .vtune, .vdd, .outp(outp_slow), .outn(outn_slow),
            .amplitude(amplitude_slow), .frequency(frequency_slow), .control(control_slow));
  vco #(.RATE_SCALE(4.0)) quick (.en, .aac(closed_loop), .band, .vtune, .vdd, .outp(outp_quick), .outn(outn_quick),
                                 .amplitude(amplitude_quick), .frequency(frequency_quick), .control(control_quick));
  assign differential = outp - outn;
  assign differential_lossless = outp_lossless - outn_lossless;
  vco_meter meter (.signal(differential));
  vco_meter meter_lossless (.signal(differential_lossless));
  assign differential_slow = outp_slow - outn_slow;
  vco_meter meter_slow (.signal(differential_slow));

  function automatic real lossy_frequency(input real capacitance, input real resistance);
    return $sqrt(1.0 / (L * capacitance) - (resistance / L) ** 2) / (2.0 * PI);
  endfunction

  task automatic check(input string name, input real value, input real expected, input real tolerance);
    if ($abs(value - expected) <= tolerance * $abs(expected)) begin
      passed++;
      $display("ok   %s: %g (expected %g)", name, value, expected);
    end else begin
      failed++;
      $display("FAIL %s: %g (expected %g)", name, value, expected);
    end
  endtask

  real measured, reference, expected_capacitance;
  real settle_slow, settle_quick;
  real weights [3] = '{0.1e-12, 0.2e-12, 0.4e-12};

  initial begin
    // held off
    #(50000);
    check("no swing while en is low", amplitude, 0.0, 0.0);
    check("no frequency while en is low", frequency, 0.0, 0.0);

    // bias delay, then growth
    en = 1'b1;
    #(10000);
    check("no swing before the bias delay", amplitude, 0.0, 0.0);
    #(190000);

    // L and C give their frequency, with the series loss
    meter.measure(20000.0, measured);
    check("band 0 at 0.4 V, 2.5 pF and 4 ohm", measured, lossy_frequency(2.5e-12 + OPEN_C, 4.0), 2.0e-4);
    check("open loop: amplitude where 1.2 I1 R_p returns it", amplitude, 1.25, 0.01);

    // R_s moves the frequency by the expected amount
    meter_lossless.measure(20000.0, reference);
    check("lossless tank", reference, 1.0 / (2.0 * PI * $sqrt(L * (2.5e-12 + OPEN_C))), 2.0e-4);
    meter.measure(20000.0, measured);
    check("shift by 4 ohm", reference - measured, lossy_frequency(2.5e-12 + OPEN_C, 0.0) - lossy_frequency(2.5e-12 + OPEN_C, 4.0), 0.02);

    // every band code adds its own bits' weights
    for (int code = 1; code < 8; code++) begin
      band = code;
      expected_capacitance = 2.5e-12 + OPEN_C;
      for (int k = 0; k < 3; k++)
        if (code[k])
          expected_capacitance += weights[k];
      #(100000);
      meter.measure(20000.0, measured);
      check($sformatf("band code %0d", code), measured, lossy_frequency(expected_capacitance, 4.0), 2.0e-4);
    end

    // tuning table interpolated, supply term
    band = 3'b000;
    vtune = 0.9;
    #(100000);
    meter.measure(20000.0, measured);
    check("vtune 0.9 V", measured, lossy_frequency(2.4e-12 + OPEN_C, 4.0), 2.0e-4);
    vtune = 0.65;
    #(100000);
    meter.measure(20000.0, measured);
    check("vtune 0.65 V halfway along the table", measured, lossy_frequency(2.45e-12 + OPEN_C, 4.0), 2.0e-4);

    // harmonic currents pull the frequency down
    vtune = 1.4;
    #(100000);
    meter.measure(20000.0, measured);
    check("0.5% Groszkowski shift at 1.4 V", measured, 0.995 * lossy_frequency(2.3e-12 + OPEN_C, 4.0), 1.0e-4);

    vtune = 0.9;
    vdd = 2.0;
    #(100000);
    meter.measure(20000.0, measured);
    check("0.2 V more supply adds 0.01 pF", measured, lossy_frequency(2.41e-12 + OPEN_C, 4.0), 2.0e-4);

    // held off again
    en = 1'b0;
    #(1000);
    check("swing gone after en falls", amplitude, 0.0, 0.0);
    check("integrator at its ceiling while en is low", control_slow, 0.0, 0.0);

    // the loop walks the swing down from the ceiling's 1.75 V to the 1.5 V set point
    band = 3'b000;
    vtune = 0.4;
    vdd = 1.8;
    en = 1'b1;
    #(25000);
    check("integrator held at the stop while the swing grows", control_slow, vco_fit::VINT_STOP, 0.0);
    settle_slow = 0.0;
    settle_quick = 0.0;
    for (int step = 1; step <= 240; step++) begin
      #(50000);
      if (settle_quick == 0.0 && $abs(amplitude_quick - 1.5) < 0.015)
        settle_quick = step * 50.0;
      if (settle_slow == 0.0 && $abs(amplitude_slow - 1.5) < 0.015)
        settle_slow = step * 50.0;
    end
    check("regulated swing at the set point", amplitude_slow, 1.5, 0.01);
    // 4.54 mA balances the tank once its own 0.031 pF is counted
    check("integrator where the tail balances the tank", control_slow, 0.2439, 0.01);
    check("open loop unmoved by the loop", amplitude, 1.25, 0.01);
    meter_slow.measure(20000.0, measured);
    check("regulated tail of 4.54 mA adds 0.031 pF", measured, lossy_frequency(2.5307e-12, 4.0), 2.0e-4);
    if (settle_slow > 0.0 && settle_quick > 0.0 && settle_quick < 0.5 * settle_slow) begin
      passed++;
      $display("ok   four times the integrator rate settles in %.0f ns against %.0f ns", settle_quick, settle_slow);
    end else begin
      failed++;
      $display("FAIL four times the integrator rate settles in %.0f ns against %.0f ns", settle_quick, settle_slow);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "model bench failed");
    $finish;
  end
endmodule

`timescale 1ps / 1fs

module vco_model #(
  parameter real L_DIFF = vco_fit::L_DIFF,
  parameter real R_SERIES = vco_fit::R_SERIES,
  parameter real STEP_PS = 10.0,
  parameter real UPDATE_PS = 50.0
) (
  input  logic       en,
  input  logic [2:0] band,
  input  real        vtune,
  input  real        vdd,
  output real        outp,
  output real        outn,
  output real        amplitude,
  output real        frequency
);
  import vco_fit::*;

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real UPDATE = UPDATE_PS * 1.0e-12;

  // table segments, held at the ends
  function automatic int amp_segment(input real swing);
    for (int j = 1; j < AMP_POINTS - 1; j++)
      if (swing < amp_point(j))
        return j - 1;
    return AMP_POINTS - 2;
  endfunction

  function automatic real amp_share(input real swing, input int j);
    if (swing <= amp_point(j))
      return 0.0;
    if (swing >= amp_point(j + 1))
      return 1.0;
    return (swing - amp_point(j)) / (amp_point(j + 1) - amp_point(j));
  endfunction

  function automatic int tune_segment(input real tune);
    for (int i = 1; i < TUNE_POINTS - 1; i++)
      if (tune < tune_point(i))
        return i - 1;
    return TUNE_POINTS - 2;
  endfunction

  function automatic real tune_share(input real tune, input int i);
    if (tune <= tune_point(i))
      return 0.0;
    if (tune >= tune_point(i + 1))
      return 1.0;
    return (tune - tune_point(i)) / (tune_point(i + 1) - tune_point(i));
  endfunction

  function automatic real core_value(input bit conductance, input real tune, input real swing);
    int i, j;
    real u, v, a, b, c, d;
    i = tune_segment(tune);
    j = amp_segment(swing);
    u = tune_share(tune, i);
    v = amp_share(swing, j);
    a = conductance ? core_g(i, j) : core_c(i, j);
    b = conductance ? core_g(i, j + 1) : core_c(i, j + 1);
    c = conductance ? core_g(i + 1, j) : core_c(i + 1, j);
    d = conductance ? core_g(i + 1, j + 1) : core_c(i + 1, j + 1);
    return (1.0 - u) * ((1.0 - v) * a + v * b) + u * ((1.0 - v) * c + v * d);
  endfunction

  function automatic real bit_value(input bit conductance, input int index, input real swing);
    int j;
    real v;
    j = amp_segment(swing);
    v = amp_share(swing, j);
    if (conductance)
      return (1.0 - v) * bit_g(index, j) + v * bit_g(index, j + 1);
    return (1.0 - v) * bit_c(index, j) + v * bit_c(index, j + 1);
  endfunction

  function automatic real supply_value(input bit conductance, input real swing);
    int j;
    real v;
    j = amp_segment(swing);
    v = amp_share(swing, j);
    if (conductance)
      return (1.0 - v) * supply_g(j) + v * supply_g(j + 1);
    return (1.0 - v) * supply_c(j) + v * supply_c(j + 1);
  endfunction

  // tank capacitance: core at its bias point, bank bits, inductor
  function automatic real tank_capacitance(input real tune, input logic [2:0] code, input real swing, input real supply);
    real total;
    total = core_value(0, tune, swing) + C_INDUCTOR + supply_value(0, swing) * (supply - VDD_FIT);
    for (int k = 0; k < 3; k++)
      if (code[k])
        total += bit_value(0, k, swing);
    return total;
  endfunction

  // core conductance, negative while the pairs drive the tank
  function automatic real core_conductance(input real tune, input logic [2:0] code, input real swing, input real supply);
    real total;
    total = core_value(1, tune, swing) + supply_value(1, swing) * (supply - VDD_FIT);
    for (int k = 0; k < 3; k++)
      if (code[k])
        total += bit_value(1, k, swing);
    return total;
  endfunction

  // omega^2 = 1/(L C) - (R_s/L)^2
  function automatic real tank_omega(input real capacitance);
    real square;
    square = 1.0 / (L_DIFF * capacitance) - (R_SERIES / L_DIFF) ** 2;
    return square > 0.0 ? $sqrt(square) : 0.0;
  endfunction

  // inductor loss seen across the tank, R_p = 1 / this
  function automatic real tank_conductance(input real omega);
    return R_SERIES / (R_SERIES ** 2 + (omega * L_DIFF) ** 2) + G_SUBSTRATE * (omega / OMEGA_FIT) ** 2;
  endfunction

  // fundamental current of the pairs, set by the tail current
  function automatic real drive_current(input real tune, input logic [2:0] code, input real swing, input real supply);
    return -core_conductance(tune, code, swing, supply) * swing;
  endfunction

  // envelope growth rate, zero where A = I1(A) R_p
  function automatic real growth_rate(input real tune, input logic [2:0] code, input real swing, input real supply);
    real capacitance, omega;
    capacitance = tank_capacitance(tune, code, swing, supply);
    omega = tank_omega(capacitance);
    return (drive_current(tune, code, swing, supply) / swing - tank_conductance(omega)) / (2.0 * capacitance);
  endfunction

  // envelope and frequency, updated on a slower clock than the waveform
  logic update_clock = 1'b0;
  logic sample_clock = 1'b0;
  real swing = 0.0;
  real omega = 0.0;
  real phase = 0.0;
  real since_enable = 0.0;

  always #(UPDATE_PS / 2.0) update_clock = ~update_clock;
  always #(STEP_PS / 2.0) sample_clock = ~sample_clock;

  always @(posedge update_clock) begin
    if (!en) begin
      since_enable = 0.0;
      swing = 0.0;
    end else begin
      since_enable = since_enable + UPDATE;
      if (since_enable >= T_BIAS) begin
        // growth starts from the tank's own thermal noise
        if (swing < A_NOISE)
          swing = A_NOISE;
        swing = swing + growth_rate(vtune, band, swing, vdd) * swing * UPDATE;
      end
    end
    omega = swing > 0.0 ? tank_omega(tank_capacitance(vtune, band, swing, vdd)) : 0.0;
    amplitude = swing;
    frequency = omega / (2.0 * PI);
  end

  always @(posedge sample_clock) begin
    phase = phase + omega * STEP;
    if (phase >= 2.0 * PI)
      phase = phase - 2.0 * PI;
    outp = V_COMMON + 0.5 * swing * $sin(phase);
    outn = V_COMMON - 0.5 * swing * $sin(phase);
  end
endmodule

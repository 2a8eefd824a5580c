`timescale 1ps / 1fs

module vco #(
  parameter real L_DIFF = vco_fit::L_DIFF,
  parameter real R_SERIES = vco_fit::R_SERIES,
  parameter real STEP_PS = 10.0,
  parameter real UPDATE_PS = 50.0,
  parameter real RATE_SCALE = 1.0
) (
  input  logic       en,
  input  logic       aac,
  input  logic [2:0] band,
  input  real        vtune,
  input  real        vdd,
  output real        outp,
  output real        outn,
  output real        amplitude,
  output real        frequency,
  output real        control
);
  import vco_fit::*;

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_PS * 1.0e-12;
  localparam real UPDATE = UPDATE_PS * 1.0e-12;

  // tail current away from the fit point, for the pairs' capacitance
  real tail_shift = 0.0;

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

  // table kinds
  localparam int CAPACITANCE = 0;
  localparam int CONDUCTANCE = 1;
  localparam int HARMONIC = 2;

  function automatic real core_entry(input int kind, input int i, input int j);
    case (kind)
      CAPACITANCE: return core_c(i, j);
      CONDUCTANCE: return core_g(i, j);
      default: return core_h(i, j);
    endcase
  endfunction

  function automatic real bit_entry(input int kind, input int k, input int j);
    case (kind)
      CAPACITANCE: return bit_c(k, j);
      CONDUCTANCE: return bit_g(k, j);
      default: return bit_h(k, j);
    endcase
  endfunction

  function automatic real current_entry(input int kind, input int j);
    case (kind)
      CAPACITANCE: return current_c(j);
      CONDUCTANCE: return current_g(j);
      default: return current_h(j);
    endcase
  endfunction

  function automatic real supply_entry(input int kind, input int j);
    case (kind)
      CAPACITANCE: return supply_c(j);
      CONDUCTANCE: return supply_g(j);
      default: return supply_h(j);
    endcase
  endfunction

  // core at its bias point, bank bits on top, supply away from the fit
  function automatic real core_value(input int kind, input real tune, input logic [2:0] code, input real swing, input real supply);
    int i, j;
    real u, v, total;
    i = tune_segment(tune);
    j = amp_segment(swing);
    u = tune_share(tune, i);
    v = amp_share(swing, j);
    total = (1.0 - u) * ((1.0 - v) * core_entry(kind, i, j) + v * core_entry(kind, i, j + 1))
          + u * ((1.0 - v) * core_entry(kind, i + 1, j) + v * core_entry(kind, i + 1, j + 1));
    for (int k = 0; k < 3; k++)
      if (code[k])
        total += (1.0 - v) * bit_entry(kind, k, j) + v * bit_entry(kind, k, j + 1);
    total += ((1.0 - v) * supply_entry(kind, j) + v * supply_entry(kind, j + 1)) * (supply - VDD_FIT);
    total += ((1.0 - v) * current_entry(kind, j) + v * current_entry(kind, j + 1)) * tail_shift;
    return total;
  endfunction

  // tank capacitance, with the inductor's own
  function automatic real tank_capacitance(input real tune, input logic [2:0] code, input real swing, input real supply);
    return core_value(CAPACITANCE, tune, code, swing, supply) + C_INDUCTOR;
  endfunction

  // core conductance, negative while the pairs drive the tank
  function automatic real core_conductance(input real tune, input logic [2:0] code, input real swing, input real supply);
    return core_value(CONDUCTANCE, tune, code, swing, supply);
  endfunction

  // omega^2 = 1/(L C) - (R_s/L)^2
  function automatic real tank_omega(input real capacitance);
    real square;
    square = 1.0 / (L_DIFF * capacitance) - (R_SERIES / L_DIFF) ** 2;
    return square > 0.0 ? $sqrt(square) : 0.0;
  endfunction

  // Groszkowski: the reactive power of the harmonic currents in the tank pulls the
  // frequency down by sum n/(n^2-1) |I_n|^2 / (2 omega^2 C^2 A^2)
  function automatic real oscillation_omega(input real tune, input logic [2:0] code, input real swing, input real supply);
    real capacitance, omega;
    capacitance = tank_capacitance(tune, code, swing, supply);
    omega = tank_omega(capacitance);
    if (omega <= 0.0)
      return 0.0;
    return omega * (1.0 - core_value(HARMONIC, tune, code, swing, supply) / (2.0 * (omega * capacitance) ** 2));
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
  function automatic real growth_rate(input real tune, input logic [2:0] code, input real swing, input real supply, input real scale);
    real capacitance, omega;
    capacitance = tank_capacitance(tune, code, swing, supply);
    omega = tank_omega(capacitance);
    return (scale * drive_current(tune, code, swing, supply) / swing - tank_conductance(omega)) / (2.0 * capacitance);
  endfunction

  // tail current at an integrator voltage, held at the ends of its table
  function automatic real tail_at(input real level);
    real share;
    if (level <= tail_vint(0))
      return tail_current(0);
    for (int m = 0; m < TAIL_POINTS - 1; m++)
      if (level < tail_vint(m + 1)) begin
        share = (level - tail_vint(m)) / (tail_vint(m + 1) - tail_vint(m));
        return (1.0 - share) * tail_current(m) + share * tail_current(m + 1);
      end
    return tail_current(TAIL_POINTS - 1);
  endfunction

  // integrator slope at a swing, from the detector's block run, held at the ends
  function automatic real integrator_rate(input real swing);
    real share;
    if (swing <= loop_amp(0))
      return RATE_SCALE * loop_rate(0);
    for (int n = 0; n < LOOP_POINTS - 1; n++)
      if (swing < loop_amp(n + 1)) begin
        share = (swing - loop_amp(n)) / (loop_amp(n + 1) - loop_amp(n));
        return RATE_SCALE * ((1.0 - share) * loop_rate(n) + share * loop_rate(n + 1));
      end
    return RATE_SCALE * loop_rate(LOOP_POINTS - 1);
  endfunction

  // the pairs' drive follows the tail current, measured at VINT_FIT
  function automatic real drive_scale(input logic regulate, input real level);
    return (regulate ? tail_at(level) : I_TAIL_OPEN) / tail_at(VINT_FIT);
  endfunction

  // envelope and frequency, updated on a slower clock than the waveform
  logic update_clock = 1'b0;
  logic sample_clock = 1'b0;
  real swing = 0.0;
  real omega = 0.0;
  real phase = 0.0;
  real since_enable = 0.0;
  real integrator = 0.0;

  always #(UPDATE_PS / 2.0) update_clock = ~update_clock;
  always #(STEP_PS / 2.0) sample_clock = ~sample_clock;

  always @(posedge update_clock) begin
    if (!en) begin
      since_enable = 0.0;
      swing = 0.0;
      integrator = 0.0;
    end else begin
      since_enable = since_enable + UPDATE;
      if (since_enable >= T_BIAS) begin
        // growth starts from the tank's own thermal noise
        if (swing < A_NOISE)
          swing = A_NOISE;
        swing = swing + growth_rate(vtune, band, swing, vdd, drive_scale(aac, integrator)) * swing * UPDATE;

        // cleared while aac is low; with aac high the stop holds the integrator at the steering
        // edge, and it walks the tail down from there until the detector balances
        if (!aac)
          integrator = 0.0;
        else begin
          integrator = integrator + integrator_rate(swing) * UPDATE;
          if (integrator < VINT_STOP)
            integrator = VINT_STOP;
        end
        if (integrator > VINT_TOP)
          integrator = VINT_TOP;
      end
    end
    control = integrator;
    tail_shift = (aac ? tail_at(integrator) : I_TAIL_OPEN) - tail_at(VINT_FIT);
    omega = swing > 0.0 ? oscillation_omega(vtune, band, swing, vdd) : 0.0;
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

// known-answer tables for the model's own bench; not a fit of any run
package vco_fit;
  localparam real VDD_FIT = 1.8;
  localparam real L_DIFF = 2.0e-9;
  localparam real R_SERIES = 4.0;
  localparam real C_INDUCTOR = 0.1e-12;
  localparam real G_SUBSTRATE = 1.0e-3;
  localparam real OMEGA_FIT = 1.4e10;
  localparam real V_COMMON = 1.2;
  localparam real T_BIAS = 20.0e-9;
  localparam real A_NOISE = 1.0e-4;
  localparam real VINT_FIT = 0.5;
  localparam real VINT_STOP = 0.1;
  localparam real VINT_TOP = 1.0;
  localparam real I_TAIL_OPEN = 3.6e-3;
  localparam int TUNE_POINTS = 3;
  localparam int TAIL_POINTS = 3;
  localparam int LOOP_POINTS = 4;
  localparam int AMP_POINTS = 4;

  function automatic real tune_point(input int i);
    return 0.4 + 0.5 * i;
  endfunction

  function automatic real amp_point(input int j);
    return j == 0 ? 0.1 : 1.0 * j;
  endfunction

  // 2.4, 2.3 and 2.2 pF at 0.4, 0.9 and 1.4 V, flat in amplitude
  function automatic real core_c(input int i, input int j);
    return 2.4e-12 - 0.1e-12 * i;
  endfunction

  // -10, -6, -2, +2 mS at 0.1, 1, 2, 3 V
  function automatic real core_g(input int i, input int j);
    return j == 0 ? -10.0e-3 : -6.0e-3 + 4.0e-3 * (j - 1);
  endfunction

  // harmonic weight at 1.4 V only, 1% of (omega C)^2 there, for a 0.5% shift
  function automatic real core_h(input int i, input int j);
    return i == 2 ? 1.128836e-5 : 0.0;
  endfunction

  // unequal bit weights, so a swap shows
  function automatic real bit_c(input int k, input int j);
    case (k)
      0: return 0.1e-12;
      1: return 0.2e-12;
      default: return 0.4e-12;
    endcase
  endfunction

  function automatic real bit_g(input int k, input int j);
    return 0.0;
  endfunction

  function automatic real bit_h(input int k, input int j);
    return 0.0;
  endfunction

  // 0.02 pF more for each mA of tail above the fit point's 3 mA
  function automatic real current_c(input int j);
    return 2.0e-11;
  endfunction

  function automatic real current_g(input int j);
    return 0.0;
  endfunction

  function automatic real current_h(input int j);
    return 0.0;
  endfunction

  function automatic real supply_c(input int j);
    return 0.05e-12;
  endfunction

  function automatic real supply_g(input int j);
    return 0.0;
  endfunction
  function automatic real supply_h(input int j);
    return 0.0;
  endfunction

  // 6, 3 and 1 mA at 0, 0.5 and 1 V, so aac low (3.6 mA) drives 1.2 times the fit point
  function automatic real tail_vint(input int m);
    return 0.5 * m;
  endfunction

  function automatic real tail_current(input int m);
    case (m)
      0: return 6.0e-3;
      1: return 3.0e-3;
      default: return 1.0e-3;
    endcase
  endfunction

  // 0.4 V/us for each volt of swing above 1.5 V, on its own grid
  function automatic real loop_amp(input int n);
    return 0.5 * (n + 1);
  endfunction

  function automatic real loop_rate(input int n);
    return 0.4e6 * (loop_amp(n) - 1.5);
  endfunction
endpackage

# 2.4 GHz LC VCO core on SKY130

A complementary cross-coupled LC oscillator for the frequency synthesizer of a low-power 2.4 GHz transceiver. It covers 2.30 to 2.60 GHz in eight bands and runs from 1.62 to 1.98 V over -40 to 85 C. The tank is one centre-tapped symmetric inductor of 2.0 nH, driven differentially and modelled with the distributed capacitance model, so its substrate capacitance is charged at one third of what the usual single-ended pi model charges. Coarse tuning is a 3-bit switched MIM bank on static band pins, fine tuning is a set of inversion-mode pfet_01v8 varactors on vtune, and a beta-multiplier bias with its own start-up circuit sets the tail current.

```
              vdd
               |
        +------+--------+                 +-------------+
        |   vco_gm      |   outp   outn   |   vco_ind   |
 vbn  ->|  pmos pair    |---+--------+----|  p  ct  n   |  (model, not drawn)
 iref ->|  nmos pair,AC |   |        |    +-------------+
        |  nmos tail    |   +vco_var-+    <- vtune
        +------+--------+   +vco_bank+    <- band[2:0]
               |            +--40fF--+    (divider input, in benches)
              vss
 en -> vco_bias (beta multiplier, start-up) -> iref, vbn, istr
```

## Results

Every figure below comes from the schematic (no layout is extracted yet), from the run `signoff run signoff/vco.toml` of this revision at the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C). The worst value over the corners is given with the corner where it occurs.

| Row | Limit | Worst | Corner | Bench | Status |
|---|---|---|---|---|---|
| lowest band reaches 2.30 GHz at tt (function_tt_low) | at most 2.30 GHz | 2.229 GHz | tt | tune | met |
| highest band reaches 2.60 GHz at tt (function_tt_high) | at least 2.60 GHz | 2.734 GHz | tt | tune | met |
| lowest band reaches 2.30 GHz (coverage_low) | at most 2.30 GHz | 2.272 GHz | ff_cold | tune | met |
| highest band reaches 2.60 GHz (coverage_high) | at least 2.60 GHz | 2.694 GHz | ff_hot | tune | met |
| adjacent bands overlap (coverage_gapless) | at least 0 MHz | 14.7 MHz | ff_cold | bands | met |
| KVCO max over min, band 0 (kvco_ratio_low) | at most 3 | 1.85 | ss_cold | tune | met |
| KVCO max over min, band 7 (kvco_ratio_high) | at most 3 | 1.80 | ss_cold | tune | met |
| differential swing (swing) | at least 0.8 Vpp | 0.903 Vpp | ss_hot | tune | met |
| 90% amplitude after enable (startup) | at most 200 ns | 148.4 ns | ss_hot | startup | met |
| tail current change over 1.62 to 1.98 V (tail_supply) | at most 10% | 4.99% | ff_cold | tail | met |
| the same with mismatch, 10 samples at -40, 27 and 85 C (tail_supply_mismatch) | at most 10% | 3.41% | tt, -40 C | tail | met |
| supply current of core and bias (supply_current) | at most 4.5 mA | 4.13 mA | tt only | tune | met |
| bias start-up after power-up and enable (bias_startup) | at most 200 ns | 43.5 ns | ff_cold | bias | met |
| inductor SRF ratio, DCM against pi model (inductor_srf_ratio) | 1 to 2 | 1.645 | every corner | inductor | met |
| inductor differential Q at 2.4 GHz (inductor_q) | 7.8 to 8.2 | 8.03 | tt only | inductor | met |
| model against extracted transistors (model_agreement) | at most 1.5% | | | model | not built, pending |
| phase noise at 1 MHz, stretch (phase_noise) | at most -112 dBc/Hz | | | noise | not built, pending |
| varactor gate-oxide voltage (varactor_oxide, own row) | at most 1.98 V | 1.899 V | ff_cold | tune | met |
| off bank switch, gate to drain (bank_switch_off_stress, own row) | at most 1.98 V | 1.695 V | ff_cold | bands | met |
| unsettled tune and bands points (tune_settled, bands_settled, own rows) | 0 | 0 | every corner | tune, bands | met |

The open items are listed in `signoff/pending`, so the verdict of this revision is SIGNOFF OPEN, not a sign-off.

In band 0 the oscillating core draws the following supply current (the tail plus about 20 uA of varactor feed and bank dividers, tail bench at its 1.80 V step) and swings as follows (tune bench, band 0, vtune 0.4 to 1.4 V). The pmos pair limits the swing at the fast corners, and the tail current limits it at ss_hot, where R_p is lowest.

| Corner | Core current | Band 0 swing | Band 0 range |
|---|---|---|---|
| tt | 3.77 mA | 1.94 to 2.00 Vpp | 2.229 to 2.307 GHz |
| ss_cold | 3.12 mA | 1.91 to 1.96 Vpp | 2.200 to 2.278 GHz |
| ss_hot | 3.10 mA | 0.90 to 1.02 Vpp | 2.121 to 2.218 GHz |
| ff_cold | 4.56 mA | 3.14 to 3.15 Vpp | 2.272 to 2.328 GHz |
| ff_hot | 4.78 mA | 2.24 to 2.29 Vpp | 2.258 to 2.322 GHz |

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for core and bias |
| en | input | CMOS level | high runs the bias and the core; low leaves only leakage |
| vtune | input | 0.4 to 1.4 V | fine tuning from the loop filter, KVCO negative, no DC current |
| band0, band1, band2 | input | CMOS level, static | band 0 (000) is the lowest frequency, band 7 (111) the highest |
| outp, outn | output | | tank nodes, each to be loaded by about 40 fF of divider input |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`.

| Block | Contents |
|---|---|
| vco | top level: core, bias and inductor |
| vco_ind | lumped distributed-capacitance model of the centre-tapped inductor, never drawn |
| vco_core | vco_gm, vco_var, vco_bank and supply decoupling; the block to be drawn |
| vco_gm | pfet_01v8_lvt pair, AC-coupled nfet_01v8_lvt pair, nfet_01v8 tail and its reference |
| vco_var | mirrored pfet_01v8 varactor pairs, coupling MIMs, bias string and level-shifted tuning feed |
| vco_bank | three binary-weighted MIM pairs with nfet_01v8 switches and drivers |
| vco_bias | beta multiplier, start-up, enable, iref, vbn replica and string current |

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | the main job: the tune bench at the typical corner, with its frequency table |
| `make test` | everything CI runs: the measurement tests, `signoff run` on every configuration in `signoff/`, and the list of open items |

## Tools

The project needs ngspice (45), Tcl 8.6 with tcltest, GNU make, the SKY130 PDK under `PDK_ROOT` and `signoff`, the sign-off command of this workplace (`signoff help`). `signoff run` ends with one verdict line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which `make test` prints. The Makefile installs Tcl from Debian's packages when tclsh is missing, and `.ci/run` installs make and Tcl before it calls `make test`.

## Sign-off

`signoff/vco.limits.toml` holds the locked limits of the specification and is a byte-equal copy of the locked file. `signoff/vco.toml` includes it, lists the leaf cells (vco_core, vco_bias, vco_ind) and the benches, and adds the project's own rows. The benches are plain ngspice decks in `benches/`, and Tcl scripts in `scripts/` turn their waveforms into figures. The tests of those scripts are in `tests/`.

| Bench | What it runs | Figures |
|---|---|---|
| inductor | .ac of vco_ind and of the pi model | l_diff_nh, q_diff, srf_ratio |
| tune | bands 0 and 7 at vtune 0.4, 0.65, 0.9, 1.15 and 1.4 V | f_min_ghz, f_max_ghz, kvco_ratio_low, kvco_ratio_high, swing_min_vpp, idd_max_ma, vox_max_v, failed_points |
| bands | every band at 0.4 and 1.4 V | overlap_min_mhz, failed_points |
| startup | en rising with the supply up, growth from seeded tank noise | t90_ns |
| tail | one oscillating run with the supply stepped 1.62, 1.80, 1.98 V | change_pct, tail_ma |
| bias | supply ramp with en high, then en toggled | t_start_ns |

Every oscillating run starts from the DC operating point with a small fixed kick and measures its frequency in two consecutive 5 ns windows. A point whose windows differ by more than 0.5 MHz has failed and is counted in failed_points.

Documents: `doc/design_review.rst` (the review of the plan), `doc/design_notes.rst` (design failures, their causes and fixes, and the sizing runs).

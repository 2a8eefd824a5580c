# 2.4 GHz LC VCO core on SKY130

A complementary cross-coupled LC oscillator for the frequency synthesizer of a low-power 2.4 GHz transceiver. It covers 2.30 to 2.60 GHz in eight bands and runs from 1.62 to 1.98 V over -40 to 85 C. The tank is one centre-tapped symmetric inductor of 2.0 nH, driven differentially and modelled with the distributed capacitance model, so its substrate capacitance is charged at one third of what the usual single-ended pi model charges. Coarse tuning is a 3-bit switched MIM bank on static band pins, fine tuning is a set of inversion-mode pfet_01v8 varactors on vtune, and a beta-multiplier bias with its own start-up circuit sets the ceiling of the tail current. An amplitude-regulation loop (vco_amp) holds the differential swing near 1.6 Vpp by steering the tail below that ceiling.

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
 en -> vco_bias (beta multiplier, start-up) -> iref, vbn, vbs, istr
 en -> vco_bank drivers (dividers off while en is low)
 outp, outn -> vco_amp (peak detector, set point, integrator) -> steers iref and the vbn replica
 aac -> vco_amp (high: regulated; low: fixed open-loop share)
```

## Results

The figures below come from the CI run of revision 6702702 in a fresh clone with an empty HOME (`.ci/run`, which calls `make test` and so `signoff run` on every configuration in `signoff/`); every row but the rails rows reads the same as in the CI run of revision 4b0a7d4, which the datasheet and `signoff/pending` cite. vco_core and vco_bias are simulated from their extracted layouts (capacitance only, fingers joined by `scripts/merge_fingers.tcl`), and vco_ind, which is not drawn, from its schematic. signoff's own tables word every row of `signoff/vco.toml` and `signoff/vco_crossings.toml` as "on the schematic", because they are configurations of kind models; the cells of each run (`cells.spice` in its folder) open with vco_core and vco_bias "extracted by the project". The five corners of `signoff/vco.toml` are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with res and cap high at ss and low at ff. The worst value over the corners is given with the corner where it occurs. Every regulated point starts from the settle table of the same revision (`make settle-table`, outside CI).

| Row | Limit | Worst | Corner | Bench | Source | Status |
|---|---|---|---|---|---|---|
| lowest band reaches 2.30 GHz at tt (function_tt_low) | at most 2.30 GHz | 2.126 GHz | tt | tune | extracted | met |
| highest band reaches 2.60 GHz at tt (function_tt_high) | at least 2.60 GHz | 2.776 GHz | tt | tune | extracted | met |
| lowest band reaches 2.30 GHz (coverage_low) | at most 2.30 GHz | 2.244 GHz | ff_cold | tune | extracted | met |
| highest band reaches 2.60 GHz (coverage_high) | at least 2.60 GHz | 2.677 GHz | ss_hot | tune | extracted | met |
| adjacent bands overlap (coverage_gapless) | at least 0 MHz | 9.9 MHz | ss_cold | bands | extracted | met |
| KVCO max over min, band 0 (kvco_ratio_low) | at most 3 | 2.54 | ss_cold | tune | extracted | met |
| KVCO max over min, band 7 (kvco_ratio_high) | at most 3 | 2.31 | ss_cold | tune | extracted | met |
| differential swing (swing) | at least 0.8 Vpp | 1.431 Vpp | ss_hot | tune | extracted | met |
| 90% amplitude after enable (startup) | at most 200 ns | 129.8 ns | ss_hot | startup | extracted | met |
| tail current change over 1.62 to 1.98 V (tail_supply) | at most 10% | 3.86% | ss_cold | tail | extracted | met |
| the same with mismatch (tail_supply_mismatch) | at most 10% | 6.06% | tt, -40 C | tail | extracted | met |
| supply current of core and bias (supply_current) | at most 4.5 mA | 3.70 mA | tt only | tune | extracted | met |
| bias start-up after power-up and enable (bias_startup) | at most 200 ns | 76.5 ns | ss_cold | bias | extracted | met |
| inductor SRF ratio, DCM against pi model (inductor_srf_ratio) | 1 to 2 | 1.645 | every corner | inductor | inductor model | met |
| inductor differential Q at 2.4 GHz (inductor_q) | 7.8 to 8.2 | 8.03 | tt only | inductor | inductor model | met |
| model against extracted transistors (model_agreement) | at most 1.5% | 0.48% | ss_cold | model | model and extracted | met |
| phase noise at 1 MHz, stretch (phase_noise) | at most -112 dBc/Hz | -92.8 dBc/Hz | tt | noise | extracted, estimate | missed, stretch |
| regulated swing over the tune and bands points (regulated_swing_*, own rows) | 1.1 to 2.0 Vpp | 1.431 to 1.799 Vpp | ss_hot, ff_cold | tune, bands | extracted | met |
| largest voltage on a varactor, bank switch or pair over the start-up (startup_stress, own row) | at most 1.98 V | 2.454 V | ff_cold | startup | extracted | missed, listed |
| smallest swing after the first rise over 3 us free from en with aac high (startup_swing, own row) | at least 0.8 Vpp | 1.425 Vpp | ff_hot | startup | extracted | met |
| envelope deviation after a 0.1 V supply step (loopstep_supply, own row) | at most 10% | 5.7% | ss_hot | loopstep | extracted | met |
| restart from the integrator's floor in band 0 (loopstep_restart, own row) | restarts | no restart in 2 us | ss_hot only | loopstep | extracted | missed, listed |
| swing, start-up, supply current and an aac toggle with aac low (openloop_*, own rows) | 0.8 Vpp, 200 ns, 4.5 mA, oscillating | 1.889 Vpp, 92.9 ns, 4.29 mA, oscillating | tt only | openloop | extracted | met |
| lowest pole from vtune to a varactor group's bias (tuneport_pole, own row) | at least 10 MHz | 0.024 MHz | ss_hot | tuneport | extracted | missed, listed |
| varactor gate-oxide voltage (varactor_oxide, own row) | at most 1.98 V | 1.693 V | ss_cold | tune | extracted | met |
| the same with vtune at 0 V and at vdd (varactor_oxide_rails, own row) | at most 1.98 V | 1.790 V | ss_cold | rails | extracted | met |
| off bank switch, gate to drain (bank_switch_off_stress, own row) | at most 1.98 V | 1.461 V | ff_cold | bands | extracted | met |
| DC current into vtune, 0.4 to 1.4 V (vtune_current, own row) | at most 0.1 uA | 0.035 uA | ff_cold | tune | extracted | met |
| supply current with en low (disabled_current, own row) | at most 1 uA | 0.48 uA | ff_hot | off | extracted | met |
| ripple at the core's vdd through 1 ohm and 1 nH (supply_ripple, own row) | at most 50 mVpp | 5.8 mVpp | ss_cold | tune | extracted | met |
| bias start-up with mismatch, 10 samples at -40, 27 and 85 C (bias_startup_mismatch, own row) | at most 200 ns | 68.5 ns | tt, 27 C | bias | extracted | met |
| start-up device gate after release, with mismatch (startup_release, own row) | -0.1 to 0.3 V | 0.0005 V | tt | bias | extracted | met |
| unsettled tune, bands and rail points (tune_settled, bands_settled, rails_settled, own rows) | 0 | 0 | every corner | tune, bands, rails | extracted | met |

The verdict of `signoff/vco.toml` is SIGNOFF OPEN, not a sign-off: every row above marked listed stands in `signoff/pending` with its figure and reason, and the three planted circuit faults are caught. The tail rows are measured with the integrator held at its settled voltage over supply steps of 60 ns.

`signoff/vco_core.toml` (kind analog) gives zero DRC errors in Magic and KLayout, an LVS match of the drawn core against cells/vco_core.spice, its own row (the disabled supply current of the core as Magic extracts it) and the layout fault caught; its verdict is SIGNOFF PASS. `signoff/vco_bias.toml` (kind analog) gives zero DRC errors, an LVS match of the drawn bias and its own row, bias_enable_start; its verdict is SIGNOFF PASS.

`signoff/vco_crossings.toml` runs the shortest bench of each block at eight crossings of the specification's ranges (slow and cold at 1.98 V, fast and hot at 1.62 V, ff with res and cap high and ss with them low at -40 and 85 C, sf and fs). Band 0 reaches 2.281 GHz at worst (ss, 1.98 V, -40 C, res and cap low) and band 7 2.622 GHz (ff, 1.62 V, 85 C, res and cap high); the regulated swing is 1.30 to 1.95 Vpp, and the tail changes by at most 4.59% (ff, 1.62 V, -40 C, res and cap high). Every row is met, and its verdict is SIGNOFF PASS.

By corner, in the same run (tune bench for the ranges, swing and current; model bench for the set point and the model's worst error):

| Corner | Band 0, 1.4 to 0.4 V | Band 7, 1.4 to 0.4 V | Regulated swing | Supply current | Set point (model bench) | Model error, worst point |
|---|---|---|---|---|---|---|
| tt | 2.126 to 2.198 GHz | 2.640 to 2.777 GHz | 1.58 to 1.64 Vpp | 3.70 mA | 1.72 Vpp | 0.32% |
| ss_cold | 2.091 to 2.162 GHz | 2.668 to 2.815 GHz | 1.55 to 1.62 Vpp | 3.03 mA | 1.73 Vpp | 0.48% |
| ss_hot | 2.000 to 2.074 GHz | 2.533 to 2.677 GHz | 1.43 to 1.57 Vpp | 5.36 mA | 1.62 Vpp | 0.38% |
| ff_cold | 2.244 to 2.311 GHz | 2.736 to 2.861 GHz | 1.78 to 1.80 Vpp | 2.55 mA | 1.87 Vpp | 0.42% |
| ff_hot | 2.161 to 2.223 GHz | 2.604 to 2.712 GHz | 1.69 to 1.75 Vpp | 4.41 mA | 1.77 Vpp | 0.14% |

The CI run took 48.5 minutes on 8 cores and 278 core-minutes in all (`/usr/bin/time` around `.ci/run`), over the 30 minutes and 180 core-minutes that CI is allowed; this stands in `signoff/pending` (vco_ci_time). Later commits change documents and the reasons in `signoff/pending` only. The datasheet's tables and plots are still those of revision 5cc71ba, the open-loop core, and say so.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for core and bias, fed through up to 1 ohm and 1 nH; the core carries about 20 pF of decoupling |
| en | input | CMOS level | high runs the bias and the core; low leaves only leakage, the bank's plate dividers included |
| vtune | input | 0.4 to 1.4 V, 0 to vdd safe | fine tuning from the loop filter, KVCO negative; a railed vtune overstresses no varactor, and the DC input current stays below 0.1 uA |
| aac | input | CMOS level, static | high: the swing is regulated to its set point; low: open loop, with the tail at a fixed share of its ceiling (about 4 mA at tt), for characterisation only; it does not meet the swing row at the slow, hot corner (failing there, vco_openloop_slow_hot in signoff/pending) |
| band0, band1, band2 | input | CMOS level, static | band 0 (000) is the lowest frequency, band 7 (111) the highest |
| outp, outn | output | | tank nodes, each to be loaded by about 40 fF of divider input |

## Blocks

Each block is one hand-written SPICE subcircuit in `cells/`. Each drawn block has its own Magic script in `layout/` (vco_gm.tcl, vco_var.tcl, vco_bank.tcl, vco_decap.tcl, vco_amp.tcl and vco_bias.tcl), with shared drawing helpers in `layout/draw.tcl`, and `layout/vco_core.tcl` assembles the core. vco_core and vco_bias are simulated from their extractions, and vco_ind from its schematic.

| Block | Contents |
|---|---|
| vco | top level: core, bias and inductor |
| vco_ind | lumped distributed-capacitance model of the centre-tapped inductor, never drawn |
| vco_core | vco_gm, vco_var, vco_bank, vco_amp and about 20 pF of supply decoupling; drawn |
| vco_gm | pfet_01v8_lvt pair, AC-coupled nfet_01v8_lvt pair, nfet_01v8 tail of 84 fingers and its one-finger reference |
| vco_var | mirrored pfet_01v8 varactor pairs, coupling MIMs, bias string, level-shifted low-end feed and a native-follower clamp for the mid pairs |
| vco_bank | three binary-weighted MIM pairs with nfet_01v8 switches, drivers gated by en, and plate dividers |
| vco_amp | peak detector on outp and outn with a matched replica, set point on a resistor string with a window around it, transconductor into a 9.8 pF integrating MIM, a lower stop on the integrator, steering of iref and of the vbn replica, overload clamp, aac and en logic |
| vco_bias | beta multiplier, start-up, enable, iref, vbn replica (its source vbs brought out) and string current; drawn |

## Use

Two commands do all the set-up on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make sim` | the main job: draws and extracts the core, runs the tune bench at the typical corner into build/sim and prints its figures and a table of its points |
| `make test` | everything CI runs: the layout and its extraction, the script tests, `signoff run` on every configuration in `signoff/`, and the list of open items |

The table of `make sim` has one row for each point of the tune bench, with the band, vtune, frequency in GHz, differential swing in Vpp and the KVCO in MHz/V of the segment from the band's previous point. An unsettled point is printed as such and makes the command fail. The table is printed after a missed row too, and `make sim` then fails with the bench's status. `tclsh scripts/tune_table.tcl FOLDER` prints the same table for any tune or bands run folder.

`make settle-table` runs the settle bench at every corner and writes `benches/integrator_ic.inc`, the settled integrator voltage of each corner and band code from which every regulated point starts, and of the rails bench's four points at each main corner. Each band code is its own run of about 7 minutes of one core, so `make -j8 settle-table` takes a little over an hour on 8 cores; the table must be run again after any change to the core, the bias or their layouts. `make loopstep-long` records the loop after a band change and the restart from the floor at tt, ss_hot and ff_cold into build/loopstep, about 30 minutes of one core per corner.

`make settling` runs the bandstep bench at the five corners into build/settling, about 10 minutes of one core per corner, because its records are too long for CI. `make tables` then writes the datasheet's tables in `doc/tables/` from the run folders of a whole run and of `make settling`.

`make plots` draws the datasheet figures in `doc/plots/` from the run folders of a whole run (`PLOT_RUNS`, by default build/signoff/vco/spec) and from the drawn core. It is not part of CI, and it installs gnuplot-nox when gnuplot is missing. `doc/plots/README.rst` lists the figures and their sources.

`make layout` draws the core and the bias (build/layout/vco_core.gds, build/layout/vco_bias.gds) and `make extract` adds their joined capacitance-only netlists (build/extracted/). GDS and extraction are built, never committed.

## Tools

The project needs ngspice (45), Magic (8.3), Icarus Verilog (13), Tcl 8.6 with tcltest, GNU make, the SKY130 PDK under `PDK_ROOT` and `signoff`, the sign-off command of this workplace (`signoff help`), which runs KLayout and Netgen for DRC and LVS. `signoff run` ends with one verdict line. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which `make test` prints. The figures of `make plots` also need gnuplot (6.0, with its pngcairo terminal) and KLayout (0.30). The Makefile installs Tcl from Debian's packages when tclsh is missing, and `.ci/run` installs make and Tcl before it calls `make test`.

## Sign-off

`signoff/vco.limits.toml` holds the locked limits of the specification and is a byte-equal copy of the locked file. `signoff/vco.toml` includes it, lists the leaf cells (vco_core, vco_bias, vco_ind), points vco_core and vco_bias at their layouts and joined extractions, lists the benches and adds the project's own rows. `signoff/vco_core.toml` and `signoff/vco_bias.toml` (kind analog) check each drawn block alone: DRC, LVS, extraction and one short row. `signoff/vco_crossings.toml` has the crossing corners and the shortest bench of each block. The benches are plain ngspice decks in `benches/`, and Tcl scripts in `scripts/` turn their waveforms into figures. The tests of those scripts are in `tests/`, with their inputs in `tests/cases/`.

| Bench | What it runs | Figures |
|---|---|---|
| inductor | .ac of vco_ind and of the pi model | l_diff_nh, q_diff, srf_ratio |
| tune | bands 0 and 7 at vtune 0.4, 0.65, 0.9, 1.15 and 1.4 V | f_min_ghz, f_max_ghz, kvco_ratio_low, kvco_ratio_high, swing_min_vpp, idd_max_ma, vox_max_v, ripple_max_mv, vtune_current_max_ua, failed_points |
| bands | every band at 0.4 and 1.4 V | overlap_min_mhz, vgd_off_max_v, vgd_on_max_v, swing_min_vpp, swing_max_vpp, failed_points |
| rails | bands 0 and 7 with vtune at 0 V and at vdd, through 10 ohm | vox_max_v, failed_points |
| edges | band 0 at 1.4 V and band 7 at 0.4 V, for the crossings | f_min_ghz, f_max_ghz, swing_min_vpp, vox_max_v |
| off | en low, band codes 000 and 111, transient | idd_off_ua |
| startup | en rising with the supply up, growth from seeded tank noise and the loop's free run for 3 us (band 0, and band 7 at tt), and a settled run for the final amplitude | t90_ns, stress_max_v (largest voltage across any varactor oxide, bank switch or pair device), overshoot_pct, swing_free_min_vpp (smallest 20 ns window of swing after the first window past 0.8 Vpp) |
| tail | one oscillating run with the supply stepped 1.62, 1.80, 1.98 V, the integrator started at its settled voltage | change_pct, tail_ma, f_1v62_mhz, f_1v80_mhz, f_1v98_mhz, pushing_mhz_per_v |
| bandstep | band code stepped 000 to 111 and 111 to 000 while oscillating, vtune 0.9 V (no row; run outside CI by `make settling`) | settle_up_ns, settle_down_ns, settle_max_ns, f_final_up_mhz, f_final_down_mhz |
| bias | supply ramp with en high, then en toggled; the tank has the inductor's metal without its inductance, so the core does not oscillate | t_start_ns, kick_gate_v |
| enable | the bias alone with the core's loads as kit devices, en rising with the supply up (signoff/vco_bias.toml) | t_start_ns, ibias_ua |
| gm | the gm cell's admittance at its operating point (no row; run with `signoff sim`) | c_gm_pf, g_gm_ms |
| model | command bench: block runs of the extracted core, bias and inductor, the real-number model in Icarus at the tune and bands points and over the band plan, and 22 transistor transients | error_max_pct, error_tune_max_pct, error_bands_max_pct, l_diff_nh, r_series_ohm, core_current_ma, bias_delay_ns |
| noise | bands 0 and 7 at vtune 0.9 V: .ac and .noise at the operating point, the inductor alone, oscillating runs with each varactor group's gates offset, and the loop's part (the integrator node's noise and impedance at 1 MHz, and runs with vint held 5 mV either side of its settled voltage) | pn_1mhz_dbc, pn_tank_dbc, pn_tune_dbc, pn_loop_dbc, q_tank, noise_factor, f0_ghz, amplitude_v, rp_ohm, worst_band, resistor_noise_ratio |
| settle | every band code, and the rails bench's points as codes 8 to 11: vint held at 0.2 to 1.2 V, the sign change of its holding current narrowed by halvings, a 2.4 us free run and a check run (no row; `make settle-table` writes `benches/integrator_ic.inc` from it) | vint_bandN_v, slope_bandN_mhz_per_v, record_move_max_mhz, unsettled_bands |
| loopstep | a 0.1 V supply step while regulated at tt, ss_hot and ff_cold, and a restart from the floor at ss_hot in band 0 | deviation_pct, settle_ns, restarted, restart_ns |
| loopstep_long | a band change and the restart, 12 to 14 us (no row; `make loopstep-long`) | overshoot_pct, settle_ns |
| openloop | aac low: start-up, swing and supply current, then aac raised for 3 us and lowered while running, at tt | swing_vpp, t90_ns, idd_ma, oscillating, toggle_ratio_min |
| tuneport | .ac from a stiff vtune to each varactor group's bias at 0.4 to 1.4 V | pole_min_mhz |

The tune, bands, rails, edges, startup and bandstep benches feed vdd through 1 ohm and 1 nH. Oscillating runs use a 4 ps maximum step, which reads within 0.03% of a 1 ps run (design notes); the free runs of startup and openloop, which follow the loop for microseconds, use 16 ps and tank noise sampled every 200 ps. Four planted faults are patches in `tests/faults/`: the start-up kick device's gate on enb, in the schematic and the drawn bias, which bias_startup catches; the high-end varactor pairs' gates on tap1 instead of tap5, which varactor_oxide_rails catches and which moves the model's frequencies by about -0.8%; the replica follower's gate resistor on vss instead of vgb in vco_amp, which rails_settled catches; and the tank bus stopped short of the inductor ports, which LVS catches.

Every oscillating run starts from the DC operating point with a small fixed kick and measures its frequency in two consecutive 5 ns windows. A point whose windows differ by more than 0.5 MHz has failed and is counted in failed_points. A regulated point starts with the integrating MIM at its settled voltage for the corner and band code, from `benches/integrator_ic.inc`, and also fails when the integrator drifts by more than 0.5 MHz's worth over its record.

The real-number model is `model/vco.sv`, with a frequency meter and the model bench's runner beside it. `make model-check` runs its own self-checking Icarus bench on the known-answer tables of `tests/cases/vco_fit_known.sv`; `make test` includes it.

Documents: `doc/datasheet.rst` (the datasheet, with its figures in `doc/plots/` and its tables in `doc/tables/`, made by `make plots` and `make tables` from a whole run), `doc/design_review.rst` (the reviews of the plan and of its changes), `doc/design_notes.rst` (design failures, their causes and fixes, the crossing table, the layout and its extraction, the sizing runs and the phase-noise estimate).

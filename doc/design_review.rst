Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand from the plan's figures and the PDK's model cards and ran no simulation. A second reading of the plan added three cases (R1 to R3). R4 to R7 are cases measured on the first landed schematic at crossings of the specification's ranges and with inputs at and beyond their limits. R8 to R11 come from a fault hunt on the changed plan (the repairs R4 to R7 as first built), done by a reviewer with no part in it, who read the specification, the plan and the change and ran DC operating points, DC sweeps of vtune and single bench runs. Rows 18 to 20 are measured runs of the drawn core before the amplitude loop, and rows 21 to 26 come from a reviewer with no part in the plan who read the specification, the plan's sections on the amplitude loop and the tuning path, the circuits and their results, and worked each case by hand. R12 to R17 come from a fault hunt on the amplitude loop as first built (cells of that revision, before the second pass on its set point), by a reviewer with no part in it, who read the specification, the plan, the frozen device table and the cells, and ran DC operating points, DC mismatch runs, an .ac of the actuator and short transients. R18 is the fault that the start-up bench's free run found in that loop. R19 to R25 come from a fault hunt on the changed plan for the loop's start and recovery (the stop, the window, the degenerated master and the faster transconductor, as first patched into a copy of the extracted core), by a reviewer with no part in it, who read the specification, the plan, the cells and the change with its scratch runs, and ran DC sweeps and transients on that copy. Each row below gives the case that failed, the fix taken into the design, and the run that covers it. A run marked pending is listed in ``signoff/pending`` until it exists or passes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Biasing the pmos pair at 80 mV overdrive at ss_cold needs 2 to 3.5 mm of pfet_01v8_lvt, which adds 1.5 to 2.8 pF across the tank and drops band 7 below 2.6 GHz.
     - serious
     - The nmos pair is AC-coupled with its gates at vbn, so the tail drain sits near 0.25 V and the pmos pair can run at about 0.2 V overdrive. The gm cell's capacitance is taken from the operating point of the sized devices.
     - tune (f_max_ghz at every corner); gm-cell capacitance in the design notes
   * - 2
     - With the varactor well at vdd, body effect lifts the threshold near 1 V and the low end of the tuning range has almost no slope (KVCO ratio 5 to 19).
     - serious
     - Each varactor well is tied to its channel, units are driven across the tank in mirrored pairs, and gate biases and weights come from a first-harmonic calculation at ss_cold and ff_hot.
     - tune (kvco_ratio_low, kvco_ratio_high at every corner)
   * - 3
     - Two coupled halves of L/2 with k = 0.5 give 3.0 nH instead of 2.0 nH.
     - serious
     - Each half is L_diff/(2(1 + k)).
     - inductor (l_diff_nh)
   * - 4
     - Against a pi model with C_ox/2 at each end, a loosely coupled spiral gives an SRF ratio of 2.1 to 2.3, outside 1 to 2.
     - serious
     - The turn spacing is chosen for r = 12 C_mm/C_ox of at least 1. The inductor model's comment shows the calculation.
     - inductor (srf_ratio)
   * - 5
     - A model that ignores the inductor's series loss and takes the tank's differential peak as each varactor's amplitude reads about 1.5% high.
     - serious
     - The model uses omega^2 = 1/(LC) - (R_s/L)^2 with R_s at the corner temperature and the amplitude across each varactor from the block run.
     - model bench (pending)
   * - 6
     - Starting an oscillating run from an initial condition at the tank peak leaves the coupling capacitors charged wrongly, and their offset decays with a time constant of 13 ns or more.
     - serious
     - Oscillating runs start from the DC operating point with a small fixed kick. Each point compares two consecutive 5 ns windows and fails if they differ by more than 0.5 MHz.
     - tune and bands (failed_points, rows tune_settled and bands_settled)
   * - 7
     - At ss_cold the stack of pmos, nmos and tail with body effect leaves less than the tail's V_DSAT.
     - serious
     - The tail drain is held at about 0.25 V by vbn, independent of vdd.
     - tail at ss_cold; tail_supply_mismatch
   * - 8
     - A 50 uA reference slews a large tail gate too slowly, and t90 reaches 215 to 410 ns.
     - serious
     - The reference is at least 0.1 mA, the tail gate filter is at most 20 ns, and the slew is part of the start-up budget.
     - startup at every corner
   * - 9
     - Tail current and inductor loss were budgeted at tt only. The tail falls at ss_cold and the metal resistance rises at the high resistor corner, which leaves about 0.83 Vpp in band 0.
     - minor
     - Tail current, R_p and swing are tabulated at every corner in band 0, and the bias is sized for 1.0 Vpp at the worst one.
     - tune (swing_min_vpp); tail (tail_ma)
   * - 10
     - Off bank switches with their nodes pulled to vdd see 2.4 V from gate to drain at ff.
     - minor
     - Off-state switch nodes are pulled to about 1.0 V.
     - bank block run in the design notes
   * - 11
     - The CI budget was about 120 core-minutes, not 100.
     - minor
     - Consistent starts instead of longer runs, the tail's supply steps in one run.
     - CI time of the landing
   * - 12
     - The start-up table added overlapping steps.
     - minor
     - The budget is written in tail current, 140 ns in all.
     - startup
   * - 13
     - The off capacitance of a 12 ohm switch shrinks the bank step to 0.118 pF.
     - minor
     - Unit MIMs of 0.30 pF per side, and the off capacitance is listed.
     - bands (overlap_min_mhz)
   * - R1
     - At vtune = 1.4 V a varactor with its gate at 0 V has 1.4 V of DC oxide voltage, so only 0.58 V of swing may reach it, yet the low end at ss_cold needs a large swing. With weak coupling division every row can pass while the oxide is overstressed.
     - serious
     - The tune bench prints the largest gate-oxide voltage of every varactor (vox_max_v) and the project's row varactor_oxide holds it to 1.98 V at every corner. Gate biases and coupling division are sized at the largest swing.
     - tune (vox_max_v, row varactor_oxide)
   * - R2
     - Coverage, KVCO and swing are binding on the extracted core, but the plan judged them only in the schematic configuration, where 0.1 pF of unmodelled tank wiring at ss_hot can hide a miss of coverage_high.
     - serious
     - vco_core gets its own configuration of kind analog that runs tune, bands and model on the extracted core under the same limits, with DRC and LVS, and fails when the extracted netlist is missing.
     - vco_core layout and its configuration (pending)
   * - R3
     - The model was to be compared only at band codes 000 and 111, so a model with two bit weights swapped passes while it is 8% off in the middle bands.
     - serious
     - The model bench also compares the model with the extracted transistors at the 16 points of the bands bench, and reports the worst error over both sets.
     - model bench (pending)
   * - R4
     - At ff, 1.98 V, 85 C with res and cap high the tune bench gave 0.782 Vpp in band 0 at vtune 1.4 V, with 3.58 mA of supply current. The beta multiplier's current falls with the high resistor corner while the inductor's metal loss rises with it and with temperature.
     - serious
     - The loop's standard-vt device was narrowed, so iref rises with temperature (about 7% from 27 to 85 C), and iref and the vbn replica were widened by 6%. supply_current stays met at tt.
     - signoff/vco_crossings.toml (crossing_swing at ff_rc_high_hot and ff_rc_high_cold); tune (swing)
   * - R5
     - A railed vtune overstressed the varactors: 2.29 V at ff_cold and 2.19 V at tt with vtune at 1.8 V, 2.47 V at ff_cold with vtune at 1.98 V. The mid pairs have their gates at vss and their channels on vtune.
     - serious
     - The mid pairs' channels are fed from tclamp, which a native nfet_03v3_nvt follower from vtune holds below about 1.5 V. The mid pairs are flat in inversion where the clamp acts. A first clamp, a 100 um res_high_po from vtune with a pfet to the string's diode node, drew up to 4.11 uA from vtune inside the tuning range at ff_hot and was replaced.
     - rails (rows varactor_oxide_rails and rails_settled, every corner); tune (row vtune_current, every corner)
   * - R6
     - With en low and band code 111 the bank's plate dividers drew 14 uA at tt.
     - minor
     - Each bit's input inverter is a nand with en, so a disabled core leaves every divider at vss and every switch on.
     - off (row disabled_current, every corner; core_disabled_current in signoff/vco_core.toml)
   * - R7
     - The core had 0.68 pF of decoupling against a supply current that swings 2.7 to 5.8 mA at twice the oscillation frequency, and every bench fed vdd from an ideal source.
     - minor
     - About 20 pF of nfet_01v8 gate decoupling at L 1 um in the core. The tune, bands, rails, edges and startup benches feed vdd through 1 ohm and 1 nH.
     - tune (row supply_ripple, every corner)
   * - R8
     - The first fix of R4 narrowed the loop's standard-vt device so iref would rise with temperature. At ff_hot the tail then changed by 11.45% over 1.62 to 1.98 V (ngate rose to 1.01 V and the pmos cascode fell into triode at 1.62 V), and at ff, 85 C with res and cap high the loop current did not rise at all.
     - serious
     - The loop was returned to its flat-over-temperature sizes. Only the 6% wider iref and vbn mirrors stay.
     - tail (tail_supply, every corner); signoff/vco_crossings.toml (crossing_tail_supply)
   * - R9
     - The clamp of the mid pairs' tuning node conducts inside the tuning range at hot corners: at ff_hot vtune draws 3.45 uA at 1.4 V and the clamped node sits 0.32 V below vtune. The plan's pin table has no DC current in vtune.
     - serious
     - The clamp's knee follows the thresholds (about -3 mV/K) while the oxide limit at ff_cold needs it near 1.45 V, so no clamp that conducts from vtune serves both. tclamp is now the source of a native nfet_03v3_nvt follower whose drain is vtune, with a long-channel sink of a few tens of nA. The tune bench takes the DC current from the operating point.
     - tune (row vtune_current, every corner); rails (varactor_oxide_rails)
   * - R10
     - The rails bench fed vtune through 10 kOhm, so the clamp's current held vtune 60 mV below the rail. With vtune truly at 1.98 V the high-end pairs reached 1.9815 V at ff_cold.
     - serious
     - The rails bench drives vtune through 10 ohm. tap5 was raised from about 0.50 V to 0.56 V by the string's ratio. The whole run then found 1.985 V at ss_cold on the mid pairs, below the clamp's knee, so their gates moved from vss to tap1, about 40 mV.
     - rails (varactor_oxide_rails, every corner)
   * - R11
     - The estimated wire loads were taken out of the core's schematics, so a schematic run of vco_core reads high (f_max 2.723 GHz against 2.631 GHz extracted at tt, in that revision).
     - minor
     - Kept as it is. Every configuration simulates the extracted core, and the schematic of vco_core is used only for LVS, where ideal capacitors would fail. The design notes give the extracted loads against the old estimates.
     - every bench of signoff/vco.toml, signoff/vco_crossings.toml and signoff/vco_core.toml (extracted core)
   * - 18
     - From a stiff vtune at 1.4 V the mid varactors' bias (tclamp, a native follower in weak inversion near its knee) has its pole at 48 kHz (tt) to 375 kHz (ss_cold). Oscillating at ff_cold in band 0, 90% of a -2.7 MHz step appears only after 0.55 us.
     - serious
     - Not fixed in this revision. The mid and high groups get a passive tuning path in the next revision of vco_var.
     - tuneport (row tuneport_pole, every corner, listed as unmet in signoff/pending)
   * - 19
     - The open-loop bias cannot hold the swing: 0.85 to 3.5 Vpp over the five corners and 0.735 Vpp at ff, 1.98 V, 85 C with res and cap high.
     - serious
     - The amplitude-regulation loop vco_amp.
     - crossing_swing; regulated_swing_tune_low and _high, regulated_swing_bands_low and _high, crossing_regulated_swing_low and _high
   * - 20
     - The top of band 7 has 0.9% of margin at ff_cold, and 30 fF of added differential tank capacitance uses all of it.
     - minor
     - The detector loads each tank node through a 2 x 2 um MIM and sits off the tank bus, so the extraction adds about 4 fF per node. The frequency plan is recentred with the tuning path in the next revision.
     - coverage_high, crossing_coverage_high; extracted tank load in the design notes
   * - 21
     - Steering the vbn replica's whole current moves the tail drain with the current (0.41 V at the ceiling at ss_cold, 0.04 V at the floor at ff_cold).
     - serious
     - The replica is steered by lvt fingers from vbn to vbs beside it, so its resistor keeps the whole current and the tail drain stays near 0.25 V.
     - tail (tail_supply, every corner); tune and loopstep at ss_hot and ff_cold
   * - 22
     - No fixed floor both keeps ss_hot running and lets ff_cold band 7 regulate.
     - serious
     - The floor share is set by the geometry of the steered fingers (about 0.08 to 0.10 of the ceiling), and the loop must wind up from the floor and restart a stopped core. The restart at ss_hot in band 0 takes about 10 us (extrapolated), against the bench's 2 us record.
     - loopstep (row loopstep_restart at tt, ss_hot and ff_cold, listed as unmet at ss_hot)
   * - 23
     - A passive feed leaves the low varactor group without a step near 0.4 V at the regulated swing.
     - serious
     - The low group keeps its level-shifted feed. The weights and taps were not set again in this revision, because the KVCO ratios hold at the regulated swing.
     - tune (kvco_ratio_low, kvco_ratio_high)
   * - 24
     - The loop's noise reads zero at the DC operating point, where the detector sees no swing and the integrator sits at the ceiling.
     - serious
     - The noise bench computes the loop's part from vco_amp's input-referred noise, the closed loop's transfer at 1 MHz and the frequency's sensitivity to amplitude, and adds it to the estimate.
     - noise (pn_loop_dbc, every corner)
   * - 25
     - Starting every regulated point at the ceiling breaks the two-window test and costs about 430 core-minutes of CI.
     - serious
     - Regulated points start with the integrator at its settled voltage from a generated table, and fail when its drift over the record, converted to frequency, exceeds 0.5 MHz.
     - tune_settled, bands_settled, rails_settled, crossing_settled; CI time of the landing
   * - 26
     - A ceiling from a larger iref would break 4.5 mA at tt with aac low.
     - minor
     - The ceiling comes from the tail mirror (84 fingers against one), and aac low switches a fixed share beside the reference diode.
     - openloop (row openloop_supply_current at tt)
   * - R12
     - The set point spread with corners (1.15 Vpp at ss_cold to 1.90 Vpp at ff_hot) and the detector's and transconductor's mismatch leave the 1.1 to 2.0 Vpp window: DC mismatch runs give 16 to 17 mV of detector offset (about 0.12 Vpp), and seed 30 at ss_cold settles near 0.70 Vpp.
     - serious
     - The set point is now a tap on a resistor string across the replica follower's gate-source voltage, which tracks the detector's gain, so the corners and crossings regulate between 1.44 and 1.65 Vpp on the schematic. The detector and transconductor were not enlarged, and no mismatch row exists yet.
     - regulated_swing rows and crossing_regulated_swing rows; a mismatch row is listed in signoff/pending
   * - R13
     - Restart from the floor at ss_hot in band 0 takes about 19.5 us with the first cut (about 10 us after the second pass), because the transconductor sinks only about 0.5 uA into the integrator while the core is stopped.
     - serious
     - Not fixed. A faster integrator and a wind-up stop were tried and dropped, because they made the start-up dip below 0.8 Vpp. A slew boost on a large negative error is the next attempt.
     - loopstep (row loopstep_restart, listed as unmet)
   * - R14
     - With vtune at vdd (1.98 V) through 10 kOhm and en rising at ff_cold in band 7, the high-end varactor pair reached 2.20 V of oxide voltage for 34 ns, because the overload clamp's threshold sat too far above the set point.
     - serious
     - The clamp's threshold is now the lower tap of the set-point string. The first start-up peak at ff_cold band 7 with vtune at 0.9 V fell from 1.925 to 1.840 V between the tank nodes. The railed case was not rerun on the final cells.
     - startup (row startup_stress, band 0 at 0.9 V); the railed start-up is listed in signoff/pending
   * - R15
     - aac falling while regulated at ss_hot in band 0 drops the swing from 1.43 to 0.59 Vpp for about 200 ns, because the open-loop share switches in at once while the steering gate keeps its charge.
     - minor
     - Not fixed. Discharging gatea and gateb with hold is the fix.
     - openloop toggles aac at tt only; the ss_hot case is listed in signoff/pending
   * - R16
     - ff_cold band 7 regulates only 5 to 15 mV of detector error above the floor.
     - minor
     - The second pass moved the set point to 1.62 Vpp there, so the needed tail rose away from the floor. Not run with mismatch.
     - bands at ff_cold (regulated_swing_bands_low)
   * - R17
     - The start-up bench's 400 ns record covers only the clamp-held plateau (0.6 to 1.3 us long), so it cannot show the loop's own settling.
     - minor
     - The start-up bench takes its final amplitude from a second, settled run, and the loopstep bench records the loop's settling.
     - startup, loopstep
   * - R18
     - After enable the loop stopped the core for microseconds at four corners.
     - serious
     - A lower stop replaces the dead-zone skip; a window drives the integrator hard outside it and restarts a stopped core.
     - startup_swing, openloop_toggle
   * - R19
     - A band change from 111 to 000 at ss_hot, vtune 0.9 V, stops the core: below 0.02 Vpp from 60 to 180 ns after the change, until the low side of the window restarts it (first cut).
     - serious
     - Not fixed. On the final cells, started regulated in band 7, the same change leaves the swing below 0.8 Vpp for about 435 ns, and the core restarts through the transconductor before the low side acts (scratch run of the extracted core of revision 4b0a7d4). Acting on the band pins' edge is the fix.
     - listed in signoff/pending (vco_loopstep_band_change)
   * - R20
     - vco_amp draws well over the plan's 50 uA near the floor: 73 to 82 uA at ff_cold, and 110 to 134 uA at the fast corners with vint at 1.6 V, because the master current had no limit and is copied three times.
     - serious
     - A twelve-unit limiter below the master's source resistor. A six-unit one kept ff_cold from regulating below 2.0 Vpp.
     - listed in signoff/pending (vco_amp_current)
   * - R21
     - From vint at the supply, the restart at ss_hot in band 0 reaches 90% of the settled envelope only near 2 us, at the edge of the loopstep_restart case.
     - serious
     - The stop's source at eight units and the limiter; the restart is measured by the row, which the final cells still miss at ss_hot (no restart within 2 us, CI run of revision 4b0a7d4).
     - loopstep (loopstep_restart), listed in signoff/pending
   * - R22
     - The start-up overshoot still puts more than 1.98 V on the tank at ff_cold (2.098 V in band 7), before vint can act.
     - serious
     - Not fixed here; the overload path is unchanged.
     - startup_stress, listed in signoff/pending
   * - R23
     - With no swing, the low side's four units and the transconductor's sink overcome the stop's four-unit source, so vint settles 0.23 to 0.39 V below the stop.
     - minor
     - The stop's source is eight units.
     - startup (the free run's start)
   * - R24
     - The high side switches on well above vhigh, because its flag rises slowly through the switch's threshold.
     - minor
     - The comparator's tail and load doubled. The linear loop settles what is left.
     - startup_swing
   * - R25
     - The faster transconductor passes more of the detector's and set point's noise at 1 MHz, about 10 dB by the loop gain.
     - minor
     - Kept, because the loop must settle within microseconds; the noise bench computes the loop's part.
     - noise (pn_loop_dbc), listed in signoff/pending (vco_loop_noise)

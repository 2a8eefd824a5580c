Design notes
============

Each entry records a design failure met while building the core, its cause and the fix. Figures name the run that made them and come from the schematic unless stated otherwise.

Inductor model
--------------

The first cut of vco_ind gave a differential Q of 8.45 at 2.4 GHz and 27 C (``signoff sim signoff/vco.toml inductor --corner tt``), above the 7.8 to 8.2 window. The series resistors had been sized for the track's DC resistance alone, but the substrate branches load the tank less than estimated under differential drive. The effective length of each half's res_generic_m5 was raised from 760 um to 800 um, which gives Q 8.03, l_diff_nh 2.000 and srf_ratio 1.645 in the same run.

gm cell
-------

With the pair sizes first planned (nfet_01v8_lvt 40 um and pfet_01v8_lvt 240 um per side), the swing at ss_hot in band 0 was 0.95 Vpp with a small-signal start-up margin of 1.21, in a block run with an ideal stand-in capacitor for the tank (scratch deck, not part of the project). R_p falls to about 130 ohm there and the pair does not switch the whole tail current at 85 C. The nmos pair was widened to 80 um (16 fingers of 5 um) and the pmos pair set to 300 um, which gave 1.12 Vpp and a margin of 1.41 in the same block run. A wider nmos pair does not help, because the coupling MIM then divides the gate swing down.

The tail mirrors the reference 38.5 times instead of 35, because the tail drain sits at 0.25 V while the diode sits near 0.74 V.

vbn replica
-----------

The bias block was first built with its replica at the planned pair density of 43.75 uA/um, while the gm cell had moved to 21.9 uA/um. The replica was changed to one full 5 um finger at 1.1 times iref, the pair's own finger and density. The gm bench then reads a tail drain of 0.259 V at tt and 0.222 V at ss_cold (``signoff sim signoff/vco.toml gm --corner tt`` and ``--corner ss_cold``).

Bias
----

All of the following were block runs of vco_bias with a stand-in load of kit devices (scratch decks, not part of the project).

- A supply change of 11% came from short pfet_01v8_lvt cascodes (L 0.35 um) with little output resistance. Longer and wider mirror and cascode devices fixed it.
- A change of 2.9% came from the 2x nmos of the loop sitting near triode at a V_DS of 0.11 V. A twice-as-wide nmos cascode and a larger cascode bias resistor fixed it.
- The start-up after en took 82 to 93 ns because of a slow pole at the pmos cascode gate and an early release of the start-up pull-down. Smaller pmos gate area, a 40 uA loop and a later release brought it to 31 to 40 ns.
- A first sense pull-up drew a steady 1.5 to 3% of the loop current. Its gate now follows the nmos cascode gate, which turns it off once the loop runs.
- The pure constant-gm loop (all lvt) gave iref from 56 uA at ss_cold to 182 uA at ff_hot. A loop whose 1x device is nfet_01v8 and whose 2x device is nfet_01v8_lvt puts the threshold difference across the resistor and keeps iref flat over temperature (101.9, 102.9 and 103.0 uA at -40, 27 and 85 C at tt). The spread over process corners remains 85 to 131 uA, set mostly by res_high_po.
- pfet_01v8 at W 0.42 um and L 20 um stops ngspice at the ss corner with a fatal model error (negative Pclm), so such a long device is not used.

Varactor and bank
-----------------

The varactor was sized in block runs with ideal sinusoids on the tank nodes (scratch decks, not part of the project).

1. Channels fed straight from vtune, with gate biases that follow the pfet threshold, gave a KVCO ratio of 2.7 with 1.94 V on the oxide, too close to both limits.
2. Two pairs fed from a level-shifted copy of vtune (vtune plus the V_GS of a pfet_01v8_lvt follower, clamped near 1.3 V) keep the low-end step near 0.4 V at every corner. With 14 units of 120 um the varactor alone had 0.96 pF, which capped band 7 near 2.61 GHz.
3. Units of 96 um and bank MIMs at 0.9 of the first size gave a worst ratio of 2.08 and at most 1.85 V on the oxide in the block runs.

In small-signal block runs (scratch decks, not part of the project) each LSB cell of the bank has an on-state Q at 2.4 GHz of 41 at ss_hot to 137 at ff_cold, an on-state step of 0.126 to 0.163 pF and an off capacitance of 0.035 to 0.040 pF, differential.

The plan expected the pfet_01v8 varactor never to reach accumulation in the tuning range. In the PDK's model the capacitance rises again above a gate-to-channel voltage of about -0.3 V. The whole block stays monotonic in small signal over vtune 0.4 to 1.4 V, but the mid and high-end groups alone are not. The n-well to substrate capacitance of each varactor is an estimated 16 fF wire load, because the model library has no diode for it.

The block runs with ideal drive showed the AC-coupled varactor nodes drifting by 0.2 V at a 2 ps maximum step, which was traced to integration error in that drive arrangement. In the oscillator itself the step makes no such difference: at ss_cold, band 0, vtune 0.4 V, the tune bench's deck gave 2280.251 MHz at a 2 ps maximum step and 2280.247 MHz at 0.5 ps (deck of ``signoff run signoff/vco.toml``, tune at ss_cold, rerun by hand with the step changed). The benches kept 2 ps then and use 4 ps now (see Time step).

The band 0 switch reached 2.04 V from gate to drain at ff_hot in the first whole run. This happens while the switch is on, with its gate at vdd (1.98 V) and its plate dipping below vss by the residual swing. The review finding concerns the off state, so the bands bench now prints the off-state figure (vgd_off_max_v, row bank_switch_off_stress) and the on-state figure (vgd_on_max_v) separately. The bit-0 switch is on in even band codes, because band 0 has every switch on. Rescored from the same whole run, the off-state peak at ff_hot is 1.56 V and the on-state peak 2.04 V. Over every corner the off-state peak is 1.695 V, at ff_cold. The on-state value is vdd plus about 60 mV and has no row of its own.

Benches
-------

- Tune points run for 60 ns first. The two 5 ns windows at the end differed by 0.6 MHz, because the amplitude was still settling through the coupling and tail-filter time constants. The runs now last 80 ns and are recorded from 65 ns.
- ngspice's .meas does not work on a noise analysis, so the start-up bench takes the mean of inoise_spectrum from 2.0 to 2.8 GHz to size its seeded noise current.
- The first gm bench held the tank nodes together with an ideal 1 uH inductor. Its operating point came out latched (1.1 pF and a positive conductance at tt). The bench now uses vco_ind as the DC path and subtracts the admittance of a second vco_ind alone.
- The gm bench's operating point came from ngspice's transient fallback ("singular matrix, check node varn"), because the tank-side plates of its lone vco_var and its lone vco_ind had no DC path. Each plate now has a res_high_po to ground, and the lone inductor's centre tap is grounded, which leaves its differential admittance unchanged. At tt g_gm_ms read -12.142 before and -12.149 after (``signoff sim signoff/vco.toml gm --corner tt``).
- The crossing interpolation in the measurement scripts used integer division for integer samples, which the test of rising crossings caught. It now divides in floating point.
- The inductor bench left the model's centre tap floating, so its operating point came only from ngspice's transient fallback, and the first whole run refused inductor_srf_ratio because the deck never used the corner's supply. The centre tap is now held at the tank common mode (vdd - 0.8 V), which by symmetry does not change the differential impedance. The figures were unchanged (srf_ratio 1.645, q_diff 8.03 at tt).

Runs behind the review findings
-------------------------------

Unless another command is named, the figures are from the schematic in ``signoff run signoff/vco.toml`` of the first landing, before the layout and the repairs below.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Finding
     - Figure
     - Run
   * - 1
     - gm cell differential capacitance 0.494 pF at tt and 0.437 pF at ss_cold, small signal at the operating point, tail on
     - ``signoff sim signoff/vco.toml gm --corner tt`` (and ``--corner ss_cold``)
   * - 2
     - first-harmonic KVCO ratio of the varactor and bank alone: 1.89 (band 0) and 1.84 (band 7) at ss_cold, 2.06 and 1.90 at ff_hot; in the oscillator kvco_ratio_low 1.47 to 1.85 and kvco_ratio_high 1.41 to 1.80 over the five corners
     - block runs with ideal drive (scratch decks, not part of the project); tune bench
   * - 3
     - l_diff_nh 2.000
     - inductor bench, every corner
   * - 4
     - srf_ratio 1.645 (r = 1.62 in the model's geometry comment)
     - inductor bench, every corner
   * - 6
     - failed_points 0 in every tune and bands run, every corner
     - tune and bands benches
   * - 7
     - tail_supply 1.37% at ss_cold
     - tail bench
   * - 8
     - t90_ns 79.2 at ss_cold, 148.4 at ss_hot
     - startup bench
   * - 9
     - band 0 core current, swing and range per corner in the README; R_p in band 0 from a block run of the gm cell with an ideal stand-in capacitor: 199 ohm (tt), 209 (ss_cold), 130 (ss_hot), 346 (ff_cold), 221 (ff_hot)
     - tail and tune benches; block run (scratch deck, not part of the project)

Repairs after the first landing
-------------------------------

**Swing where passives cross transistors.** At ff, 1.98 V, 85 C with res and cap high the first landing gave 0.782 Vpp in band 0 at vtune 1.4 V (``signoff sim signoff/vco_crossings.toml edges --corner ff_rc_high_hot``, schematic). The beta multiplier's current is set by res_high_po and falls at the high resistor corner, while the inductor's res_generic_m5 rises there and with temperature, so both halves of I times R_p fall together. The attempts, in order:

1. A narrower standard-vt device in the loop (w 8 to 4 um, resistor l 11.1 to 20 um) made iref rise 7% from 27 to 85 C in DC runs at tt, and 6% wider iref and vbn mirrors were added. The schematic reached 0.849 Vpp at that crossing. A later fault hunt showed that the narrower device put the pmos cascode into triode at 1.62 V, so tail_supply reached 11.45% at ff_hot, and that at this crossing the loop current had not risen at all (the 6% came from the mirrors). The loop was returned to its old sizes and the 6% mirrors kept.
2. In DC runs of the bias with the loop resistor as res_generic_nd or res_generic_po (scratch decks, not part of the project) the ratio of the current at ff, 85 C, res high to the current at tt was 0.83 to 0.89, no better than res_high_po's 0.89, so the resistor type was left.
3. On the extracted core the swing at that crossing fell to 0.715 Vpp. Less tank wiring in the gm cell and bank (below) brought it to 0.743 Vpp (``signoff run signoff/vco_crossings.toml``, extracted core).

The crossing row stays unmet and listed. Closing it needs about 8% more tail current at that corner, which at the typical corner would pass the 4.5 mA of supply_current (4.32 mA now).

**Railed vtune.** With vtune at 1.98 V the mid varactor pairs, whose gates sit at vss, reached 2.47 V of oxide voltage at ff_cold (``signoff sim signoff/vco.toml rails --corner ff_cold``, schematic). Their channels now come from tclamp, a copy of vtune through 100 um of res_high_po, clamped by a pfet_01v8 whose gate is the string's diode node. A fault hunt then showed that the rails bench's 10 kOhm source let the clamp hold vtune 60 mV below the rail and that the high-end pairs reached 1.9815 V at a true rail. The bench now drives vtune through 10 ohm, and tap5 was raised from about 0.50 to 0.56 V by the string's ratio (xra 9.36 um, xrb 26.27 um), which gave 1.957 V at ff_cold on the extracted core. The first whole run after that read 1.985 V at ss_cold, where vtune at 1.62 V stays below the clamp's knee and the mid pairs take the whole rail plus a third of the swing. The mid pairs' gates now sit at tap1, about 40 mV from a split of the string's bottom resistor (xrc 27.63 um, xrd 3.6 um). A first try at about 0.1 V gave 1.871 V at ss_cold but raised the KVCO ratio to 2.81 there; at 40 mV the rails bench reads 1.935 V at ss_cold and 1.939 V at ff_cold, and the tune bench 1.92 and 2.00 for the KVCO ratios at ss_cold and 2.37 and 2.28 at ff_cold (``signoff sim signoff/vco.toml rails`` and ``tune``, extracted core). The clamp's knee fell with temperature (about 1.45 V at ff_cold, 1.1 V at ff_hot), so inside the tuning range vtune fed it up to 4.11 uA at ff_hot (row vtune_current, at most 0.1 uA).

**Tuning current.** A clamp that conducts from vtune cannot hold its knee above 1.4 V at ff_hot and below about 1.45 V at ff_cold, because a threshold-referenced knee falls about 3 mV/K. A series resistor large enough for 0.1 uA (about 4 MOhm of res_high_po) would put a pole near 20 kHz into the mid pairs' tuning path, by estimate with about 2 pF on tclamp. tclamp now comes from a native nfet_03v3_nvt follower (xpass) whose drain is vtune and whose gate is the hold node, istr plus the gate-source voltage of a pfet at about 0.15 uA. Two 16 um long nfets on istr sink a few tens of nA from tclamp, and that is all the current vtune supplies. The follower passes vtune in triode up to the clamp level and stops there. Its negative gate-source voltage at the sink current rises with temperature and offsets part of the fall of the pfet threshold in hold. In a DC sweep of the schematic (scratch deck, vtune 0.4 to 1.98 V) tclamp stops at 1.43 V at ff_cold and 1.51 V at ss_cold, and at vtune 1.4 V it reads 1.24 V at ff_hot against 1.08 V with the resistor clamp. On the extracted core the tune bench reads 0.022 uA at tt, 0.019 uA at ss_cold and 0.030 uA at ff_hot, with KVCO ratios of 1.38 and 1.43 at tt, 2.37 and 2.32 at ss_cold and 1.79 and 1.74 at ff_hot, and the rails bench 1.922 V of oxide voltage at ss_cold, 1.939 V at ff_cold and 1.881 V at ff_hot (``signoff sim signoff/vco.toml tune`` and ``rails`` at those corners). In the CI run of revision 5cc71ba the row reads at most 0.035 uA, at ff_cold. The tune bench takes the DC current from the operating point before each transient, because the run's average still holds the charge that the varactors take through the 10 kOhm source and the 10 pF of the loop filter, whose time constant is 100 ns.

**Disabled current.** With en low and band code 111 the plate dividers drew 14 uA at tt. Each bit's input inverter is now a nand with en. The off bench reads 2.6 nA at tt and 0.51 uA at ff_hot on the schematic (``signoff sim signoff/vco.toml off``), where the leakage of the large lvt devices sets it.

**Supply feed and decoupling.** The tune, bands, rails, edges and startup benches feed vdd through 1 ohm and 1 nH. The core carries twelve nfet_01v8 capacitors of w 200 um, l 1 um (about 20 pF), whose channel time constant stays near 3 ps. With 1 nH they resonate near 1.1 GHz with a Q of about 7, away from the 4.8 GHz ripple. The ripple at the core's vdd is 2.5 to 22.1 mVpp over the five corners on the extracted core (tune bench, worst at ff_cold).

Time step
---------

The oscillating benches use a 4 ps maximum step. The tune deck of ``signoff sim signoff/vco.toml tune --corner tt`` (schematic, this revision's circuits before the layout) was rerun by hand at 1, 2, 4 and 5 ps. Against 1 ps, 4 ps moved f_min by -0.5 MHz (-0.024%) and f_max by -0.7 MHz (-0.026%), and the KVCO ratios by -0.002 and -0.008. The run took 89 s at 4 ps against 430 s at 1 ps.

Crossings
---------

Each block's shortest bench was run at the crossings of the specification's ranges with ``signoff run signoff/vco_crossings.toml`` (extracted core and bias, vco_ind as a schematic). The configuration is kept and runs in CI; the figures below are from the CI run of revision 5cc71ba in a fresh clone. The edges bench runs band 0 at vtune 1.4 V and band 7 at 0.4 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 1.4 V
     - Band 7 at 0.4 V
     - Oxide max
     - vtune current
     - Bias start
     - SRF ratio
     - Tail change
   * - ss, 1.98 V, -40 C, rc high
     - 2.149 GHz, 1.99 Vpp
     - 2.695 GHz, 2.67 Vpp
     - 1.77 V
     - 0.019 uA
     - 74.1 ns
     - 1.645
     - 2.34%
   * - ff, 1.62 V, 85 C, rc low
     - 2.199 GHz, 2.11 Vpp
     - 2.628 GHz, 2.56 Vpp
     - 1.49 V
     - 0.029 uA
     - 61.3 ns
     - 1.645
     - 4.99%
   * - ff, 1.98 V, -40 C, rc high
     - 2.116 GHz, 1.84 Vpp
     - 2.658 GHz, 2.46 Vpp
     - 1.67 V
     - 0.028 uA
     - 68.5 ns
     - 1.645
     - 1.38%
   * - ff, 1.98 V, 85 C, rc high
     - 2.053 GHz, **0.735 Vpp**
     - 2.624 GHz, 1.52 Vpp
     - 1.31 V
     - 0.022 uA
     - 78.3 ns
     - 1.645
     - 2.77%
   * - ss, 1.62 V, -40 C, rc low
     - 2.250 GHz, 3.00 Vpp
     - 2.686 GHz, 3.21 Vpp
     - 1.83 V
     - 0.025 uA
     - 87.2 ns
     - 1.645
     - 7.46%
   * - ss, 1.62 V, 85 C, rc low
     - 2.234 GHz, 2.27 Vpp
     - 2.672 GHz, 2.69 Vpp
     - 1.63 V
     - 0.019 uA
     - 83.5 ns
     - 1.645
     - 5.80%
   * - sf, 1.8 V, 27 C
     - 2.204 GHz, 2.10 Vpp
     - 2.716 GHz, 2.68 Vpp
     - 1.74 V
     - 0.026 uA
     - 66.8 ns
     - 1.645
     - 2.93%
   * - fs, 1.8 V, 27 C
     - 2.142 GHz, 1.74 Vpp
     - 2.622 GHz, 2.35 Vpp
     - 1.49 V
     - 0.019 uA
     - 58.2 ns
     - 1.645
     - 2.50%

Every figure meets its crossing row but the swing at ff, 1.98 V, 85 C with res and cap high, which is listed. It read 0.743 Vpp in an earlier revision, with the resistor clamp of the mid pairs. On the schematic before the layout, the same configuration gave f_min 2.294 GHz at ss, 1.62 V, 85 C, rc low, against 2.30 GHz, and f_max 2.672 GHz at ff, 1.98 V, 85 C, rc high. The vtune current is printed but has no crossing row.

Layout
------

layout/vco_core.tcl draws the core in Magic from the PDK's device generators, block by block: gm cell and tail (110 x 60 um), varactors (140 x 215 um), bank (230 x 110 um) and decoupling (116 x 56 um), stacked about the tank axis with the gm cell next to the inductor ports. Each block carries its part of the met5 tank bus, so the bus is continuous once the blocks are stacked. ``make layout`` writes build/layout/vco_core.gds, and ``make extract`` runs ``signoff extract`` and joins Magic's single-finger devices back into their multi-finger devices (scripts/merge_fingers.tcl), which cuts 1364 devices to about 200. The joined netlist is what signoff/vco.toml and signoff/vco_crossings.toml simulate; signoff/vco_core.toml simulates Magic's netlist as it is.

The varactor nets that the benches probe (gate and channel of each unit) are labelled in the top cell, because labels inside a block are lost when the layout is flattened for extraction. The extraction names inner nets xvar_gate1p where the benches probe xdut.xcore.xvar.gate1p, and a probe written for the schematic failed on it (an ngspice error in the first extracted tune run). The joining script gives such nets their hierarchical name back (xvar.gate1p), so the benches probe the schematic and the extracted core alike.

The first extracted core lost 3.4% of f_max against the schematic (2.631 against 2.723 GHz at tt, tune bench at 2 ps), which left the highest band 0.2 to 0.4% above 2.60 GHz at ff_cold and ff_hot. Two sources stood out in the extraction:

- The bank switch's interleaved drain and source straps added 22.3 fF across each switch, in series with the MIMs when the switch is off, about 105 fF of differential capacitance in band 7. Taking the left terminals out above the device and the right ones below, with the generator's metal on three quarters of each strip, brought it to 13.7 fF. The rest is the device's own local interconnect.
- The gm cell added 71 fF of differential tank capacitance, mostly from the pmos pair's vdd metal beside the drain metal and from gate rings around each unit. One-sided gate rows, sources taken out on the far side, and units B drawn upside down brought it to 44 fF.

After both, f_max on the extracted core is 2.623 GHz at ff_cold, its lowest corner (``signoff run signoff/vco.toml``). The extracted tank nets carry, per side, 52 fF to vss, 41 fF to vdd and 18.5 fF to each other, against the schematic's removed estimate of 64 fF to vss per side and 5 fF between them. The estimate of the inner nodes was high: 36 and 48 fF on each varactor gate and channel against 6.7 and 17.6 fF extracted, and 43 fF on each bank plate against about 7 fF.

Observations not covered by a row: the startup bench runs band code 000 only. With the nand gating, the plates of an off bit charge after en rises through the dividers (about 240 ns for bit 2 by hand), so the frequency in upper bands settles after the amplitude.

Phase noise
-----------

The noise bench (``signoff sim signoff/vco.toml noise``) gives an estimate of the phase noise at 1 MHz offset, in band 0 and band 7 at vtune 0.9 V, and prints the worse band. It is an estimate from .noise at the DC operating point and from the tank's Q, because ngspice has no periodic noise analysis. Two parts are computed and added in power (pn_1mhz_dbc).

The tank part (pn_tank_dbc) follows Leeson, L = 10 log10((2kTF/P_s)(f0/(2Q Δf))²). An oscillating run of 45 ns gives f0 and the differential peak amplitude A over its last 10 ns, and P_s = A²/(2R_p). The measured amplitude is used rather than (4/π) I_tail R_p. At tt in band 0 the two agree within 0.7% (1.003 V measured, 1.010 V from the 3.96 mA tail current of the tail bench). The tank loss at f0 has two parts. The inductor's parallel conductance and its inductance come from an .ac of a second vco_ind with its centre tap held at AC ground. The series R-C losses of the bank, the varactors and the gm cell come from a least-squares fit of Re(Y_core) = a + bω² over the .ac points within 15% of f0, where Y_core is the tank's admittance less the inductor's. The flat term a holds the gm cell's negative conductance. R_p is the inverse of the summed conductance, and Q = R_p/(ω0 L). F is the noise current density of a differential test current across the tank, from .noise at f0, over 4kT/R_p. The gm cell does not switch at the operating point, so F is likely pessimistic.

The tuning part (pn_tune_dbc) is the frequency noise of the varactor bias at 1 MHz, L = S_f/(2Δf²). Each varactor's capacitance depends on its gate minus channel voltage, so the bench sums that voltage over the units of each group (low 1 and 2, mid 3 to 5, high 6 and 7) in behavioural sources that load nothing. This covers the shifted feed, the clamped tuning node, the string taps and every gate and channel resistor, with their correlations. .noise at 1 MHz of each group sum and of the difference of each pair of sums gives the covariance matrix of the three groups, and S_f = Kᵀ C K. A direct .noise of one source weighted by the tt band 7 sensitivities gave the same -111.92 dBc/Hz (scratch run). The sensitivity K of a group, per unit and per volt, comes from oscillating runs with a current of +2 and -2 uA across each gate resistor of that group, about ±32 mV at the gate, and the frequency change over the change of the group's mean voltage in the last 10 ns. A one-sided step read 2 to 4% off the centred value for the low and mid groups at tt in band 0. The tune resistor of the bench is made noiseless, because the loop filter's noise belongs to the synthesizer's budget.

The oscillating runs use an 8 ps maximum step. Against a 4 ps run, f0 reads 0.08% low and the amplitude agrees within 0.1%, and the sensitivities compare runs made at the same step. The bench takes 37 to 44 s at each corner on one thread.

The figures below are from the noise bench in the CI run of revision 5cc71ba in a fresh clone, on the extracted core and bias, with vco_ind as a schematic. Band 7 is the worse band at every corner. f0, A, Q, F and R_p are band 7's.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0
     - A
     - Q
     - F
     - R_p
     - Tank
     - Tuning
     - Band 7
     - Band 0
   * - tt
     - 2.613 GHz
     - 1.275 V
     - 8.56
     - 7.71
     - 286 ohm
     - -122.8
     - -113.5
     - **-113.0**
     - -115.8
   * - ss_cold
     - 2.651 GHz
     - 1.251 V
     - 9.48
     - 8.13
     - 322 ohm
     - -123.8
     - -113.7
     - **-113.3**
     - -116.4
   * - ss_hot
     - 2.593 GHz
     - 0.839 V
     - 6.13
     - 5.20
     - 203 ohm
     - -118.8
     - -111.0
     - **-110.3**
     - -113.0
   * - ff_cold
     - 2.589 GHz
     - 1.758 V
     - 13.78
     - 13.19
     - 456 ohm
     - -126.6
     - -114.8
     - **-114.5**
     - -116.5
   * - ff_hot
     - 2.576 GHz
     - 1.422 V
     - 8.96
     - 8.43
     - 295 ohm
     - -123.0
     - -115.5
     - **-114.8**
     - -117.3

Levels are in dBc/Hz at 1 MHz. The stretch row phase_noise (at most -112 dBc/Hz) is met at tt, ss_cold, ff_cold and ff_hot and missed at ss_hot by 1.7 dB. The tuning part sets the figure at every corner and lies 7.5 to 12 dB above the tank part. With the resistor clamp of the mid pairs' tuning node (the revision before the native follower, ``signoff sim signoff/vco.toml noise`` at each corner) the band 7 figures were -111.8 dBc/Hz at tt and -109.2 dBc/Hz at ss_hot, so taking xrs out gained 1.1 to 1.2 dB. In band 7 the gate sensitivity per unit was 14.1, 14.9 and 6.1 MHz/V at tt for the low, mid and high groups in that revision. The low and mid groups carry most of the noise.

The kit's notes warn that poly resistors may be noiseless in ngspice. The bench checks this with a lone res_high_po_0p35 of l 15.13 um, the size of the varactor bias resistors. At tt it reads 16.29 nV/√Hz with 16.02 kOhm from its own transfer, the same as √(4kTR), and resistor_noise_ratio is 1.000 at every corner. In the circuit the poly resistors carry 47% of the frequency-noise power in band 7 at tt and 49% at ss_hot, by the per-device contributions of the weighted .noise above.

At ss_hot in band 7, with the resistor clamp, the frequency noise came from the following sources (per-device contributions at 1 MHz, scratch run of that revision). The native follower's own noise has not been broken down in the same way.

.. list-table::
   :header-rows: 1

   * - Source
     - Share
   * - xrs, the 100 um resistor from vtune to tclamp (thermal)
     - 22%
   * - xmm, the feed current mirror (mostly 1/f)
     - 19%
   * - xmd, the string's diode on istr (mostly 1/f)
     - 11%
   * - xmr and xrf, the tail reference and its filter
     - 12%
   * - xra, xrb, xrc and xrd, the bias string
     - 15%
   * - xpd, xpm and xcl, the feed mirror and clamp
     - 8%

In scratch runs at ss_hot with the resistor clamp (noise only, with the sensitivities held), a 5 pF MIM from tclamp to vss lowered the tuning part by 1.4 dB, and that MIM together with xmd, xmm, xpd and xpm at twice their width and length lowered it by 2.2 dB, to a total of -111.1 dBc/Hz. Further MIMs on tap1, tap3, tap5 and the feed, or gate and channel resistors ten times longer, gave no gain. Such changes break the correlation between gate and channel bias noise within a unit, or add as much resistor noise as they filter. Closing the row needs the bias of the low and mid groups, and the tclamp path, quieter than these changes make them. A tclamp MIM also puts a pole near 200 kHz into the mid groups' share of the tuning gain, which the loop design must allow for.

The estimate leaves out the up-conversion of the gm cell's own low-frequency noise through its nonlinear capacitance, tail noise near 2 f0 and the cyclostationary weighting of the pair's noise.

Real-number model
-----------------

The model (``model/vco.sv``) takes its tables from block runs that the model bench makes at each corner, and the bench compares it with 22 transistor transients (the ten tune points and the sixteen bands points, four of them shared). The block runs are an .ac of vco_ind alone, the extracted core with vco_bias and the divider loads under a sinusoidal drive of eight amplitude steps at 2.4 GHz, and an en step of the bias. The drive is two series sources from a floating node, so the tank's common mode settles as it does across the inductor's open centre tap. The fundamental of the current gives the core's conductance and capacitance at each amplitude. The core runs cover eleven tuning voltages in band 0, each bank bit alone at 0.9 V and the supply raised by 0.1 V.

The first cut of the model used omega^2 = 1/(LC) - (R_s/L)^2 with the first-harmonic C alone. It read high by up to 1.18% at ff_cold, where the tank swings 1.6 to 1.76 V and the pairs clip, against 0.14% at tt and 0.34% at ss_hot (model bench by ``signoff sim`` at those corners). The cause is the reactive power that the core's harmonic currents put into the tank, the Groszkowski shift, which a sinusoidal describing function leaves out. The block runs already hold those currents, so the fit now keeps the sum over n = 2 to 9 of n/(n^2-1) |I_n|^2 / A^2 at every step, and the model lowers omega by that sum over 2 (omega C)^2. A first version weighted the harmonics by n^2/(n^2-1) and over-corrected, to -0.57% at tt and -0.72% at ff_cold. The balance of reactive power over the harmonics gives n/(n^2-1), which leaves the worst errors at 0.20% (tt), 0.39% (ss_hot) and 0.59% (ff_cold). Both weights were scored on the same block runs and transients as the first cut, with the fit and the model rerun on their files. In the CI run of revision 5cc71ba in a fresh clone, with the extracted core and bias, the worst errors are 0.20% at tt, 0.44% at ss_cold, 0.40% at ss_hot, 0.59% at ff_cold and 0.06% at ff_hot.

The bench takes about 7 minutes at a corner on one thread, of which the 22 transients take about 4.5 and the 15 staircase runs about 2.

Planted fault in the varactor bias
----------------------------------

``tests/faults/high_pairs_on_tap1.patch`` puts the gates of the high-end pairs 6 and 7 on tap1 (about 40 mV) instead of tap5, in the schematic and in the drawn core alike, as a slipped comparison in the layout script would. With vtune at the upper rail those oxides see 2.17 V at tt, and the row varactor_oxide_rails catches it on the four-point rails bench (``signoff sim signoff/vco.toml rails --corner tt`` on a patched copy). The fault moves the model too. On the patched copy at tt the model's frequency at 0.9 V falls from 2.2085 to 2.1925 GHz in band 0 and from 2.6199 to 2.5968 GHz in band 7, and the model still agrees with the patched transistors within 0.23%.

Bias layout
-----------

layout/vco_bias.tcl draws the bias in Magic from the PDK's device generators, as the core is drawn. The block is 65 x 174 um. The nmos half sits at the bottom inside a p-tap ring and holds, from the bottom up, the four res_high_po resistors (w 1 um, lengths as in the schematic), the loop pair, the nmos cascodes, and the row of start-up, enable and off devices with the vbn replica. The pmos half sits above in one n-well with its own n-tap ring and holds the start-up pull-up with the enable inverter's pfet, the output cascodes, the output mirrors, the loop mirror and the loop cascodes. Every row stands on a tap strip, which keeps every diffusion within the 15 um of the latch-up rules.

Each row's sources, drains and gates rise on metal2 to metal3 tracks in the channel above the row. Nets that reach more than one channel run on metal4 buses at the left edge, and buses that never overlap in height share a column. en, vbn, vdd and vss are labelled on their buses, iref and istr on their tracks, and every inner net carries its schematic name, so the benches probe v(xbias.sense) on the extraction as on the schematic.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
     - Dummies
   * - loop mirror (xmirror1, xmirror2) with xistr
     - common centroid in units of two fingers (A B S B A), istr at the centre
     - one finger at each end
   * - loop cascodes (xcasp1, xcasp2) with xistrc
     - the mirror's order, in the row above it
     - one finger at each end
   * - output mirrors (xiref, xrep)
     - interleaved in units of one to three fingers, symmetric about the centre
     - one finger at each end
   * - output cascodes (xirefc, xrepc)
     - the output mirrors' order, in the row below them
     - one finger at each end
   * - nmos cascodes (xcasn1, xcasn2)
     - common centroid (B A B)
     - one finger at each end
   * - loop pair (xnarrow, xwide)
     - the two lvt fingers of xwide on either side of the standard-vt xnarrow
     - one lvt finger at each end

``signoff run signoff/vco_bias.toml`` gives zero DRC errors in Magic and KLayout and an LVS match against cells/vco_bias.spice, with 1238 fF of wiring capacitance in Magic's extraction and an area of 11350 um². Its own row, bias_enable_start, times the bias supply current to within 10% of its final value after en rises with the supply up, with the core's tail reference, tail gate filter, nmos pair gate bias and varactor string as kit devices in the bench (benches/bias_enable.sp). The signoff/vco.toml and signoff/vco_crossings.toml runs simulate the joined extraction (build/extracted/vco_bias_merged.spice).

The start-up time is the figure that moved. In the bias bench at tt (``signoff sim signoff/vco.toml bias --corner tt``, extracted core) the schematic bias gives 35.5 ns and the extracted bias 65.2 ns, while the steady current stays at 0.33 mA. The sense node, which turns the start-up kick off, is charged by a pull-up of a few microamperes, so the kick lasts longer with wiring on it. The loop current then overshoots to 0.72 mA after en and settles slowly to its final 0.33 mA. In the first floorplan the start-up row sat at the bottom of the block, sense carried 22 fF of wiring and the bias bench read 86.9 ns. Moving that row next to the well and the sense bus next to the rows brought sense to 9.6 fF. The block bench then reads 63.3 ns at tt. Rerun by hand on copies of that extraction, it gave 42.8 ns without the wiring capacitance of sense and 34.7 ns without any wiring capacitance, so most of the remaining difference is on that one node.

The tail bench at tt (``signoff sim signoff/vco.toml tail --corner tt``, extracted core) reads 3.987 mA and a change of 2.59% over the supply steps on the extracted bias, against 3.955 mA and 1.82% with the schematic bias. Both stay well inside tail_supply.

Band settling
-------------

Each bit of the bank biases its plates from a divider on its driver (171 and 214 kOhm of res_high_po) and a 53 kOhm resistor per plate. A bit that is switched off starts with its plates at vss, and they charge towards about 1 V through the divider. Bit 2 carries 2.3 pF of MIM on its plates, which gives an estimated time constant of 0.25 us, so the frequency of a new band settles long after its amplitude.

The bandstep testbench runs the core in band 0 at vtune 0.9 V on the fixture of the tune bench, with vdd through 1 ohm and 1 nH. At 60 ns the three band pins step to 111 through their 1 kOhm sources with a 1 ns edge, and a second run steps from 111 to 000. The post script measures the frequency from rising zero crossings in consecutive 5 ns windows that start at the pin's edge (half supply at band0). The settling time is the start of the first window from which every window stays within 0.5 MHz of the final frequency, the mean of the last two windows.

The frequency still creeps at the end of any affordable record. The script therefore narrows the 0.5 MHz band by the drift over the last 300 ns, which stands for the drift still to come. A record fails the measurement when that drift exceeds 0.1 MHz, when the final value has not held for 300 ns, or when the frequency does not move by at least 1 MHz in the direction of the step. The step to 111 at ss_cold, run by hand to 2.4 us after the edge (the same deck with its stop time changed) and cut short before the post script, gave the following. A shorter record read a longer settling, never a shorter one.

.. list-table::
   :header-rows: 1

   * - Record after the edge
     - Drift in the last 300 ns
     - Settling
   * - 1.34 us
     - 0.413 MHz
     - fails
   * - 1.74 us
     - 0.125 MHz
     - fails
   * - 1.94 us
     - 0.086 MHz
     - 1185 ns
   * - 2.2 us (the deck)
     - 0.035 MHz
     - 1160 ns
   * - 2.4 us
     - 0.003 MHz
     - 1125 ns

The deck's record ends 2.2 us after the edge. At 1.94 us the drift is already close to its bound, and at 2.2 us it is at most 0.061 MHz over the five corners (ss_hot). The figures below are from ``make settling`` of revision 5cc71ba (``signoff sim signoff/vco.toml bandstep --corner CORNER``) on the extracted core and bias, with vco_ind as a schematic. Each corner takes about 10 minutes for both steps, and the five ran side by side on one core each.

.. list-table::
   :header-rows: 1

   * - Corner
     - 000 to 111
     - 111 to 000
     - Band 7, final
     - Band 0, final
   * - tt
     - 985 ns
     - 535 ns
     - 2618.1 MHz
     - 2210.2 MHz
   * - ss_cold
     - **1200** ns
     - 890 ns
     - 2653.0 MHz
     - 2192.2 MHz
   * - ss_hot
     - **1310** ns
     - 495 ns
     - 2595.6 MHz
     - 2110.6 MHz
   * - ff_cold
     - 710 ns
     - 315 ns
     - 2592.3 MHz
     - 2237.9 MHz
   * - ff_hot
     - 730 ns
     - 305 ns
     - 2580.2 MHz
     - 2224.2 MHz

The revision before, with the resistor clamp of the mid pairs and the schematic bias, read 845, 1160, 1315, 320 and 570 ns for the step to 111 and 585, 660, 585, 545 and 430 ns for the step back, in the same corner order.

In that revision at tt the frequency peaked near 2619 MHz within 10 ns of the step to 111, fell to 2603 MHz about 70 ns after the edge, and then climbed by 14 MHz while the plates charged.

A band search programs a code, waits and counts the frequency, three times for a 3-bit binary search, so a wait of about 1.5 us per step covers every corner, and an error of 0.5 MHz at the end of the wait is small against the 6.3 MHz by which adjacent bands overlap at the worst corner (ff_cold, bands bench of the CI run). The record of the slow corners takes about 10 minutes of one core per corner, which CI cannot afford beside the model bench, so the bench has no row and is run outside CI by ``make settling``. Its figures are recorded here and in the datasheet. Dividers of half the resistance at the same ratio would keep the off-state plate bias and about halve the time constant, for about 14 uA more supply current in band 7. They have not been tried.

Frequency pushing
-----------------

The tail testbench runs band 0 at vtune 0.9 V with core and bias on their own supplies, stepped together from 1.62 to 1.80 V at 60 ns and to 1.98 V at 120 ns. The post script takes the frequency of each step from the last two 5 ns windows before the next step, fails the step when they differ by more than 0.5 MHz, and prints pushing_mhz_per_v, the slope between 1.62 and 1.98 V. The figures below are from the tail bench in the CI run of revision 5cc71ba, on the extracted core and bias.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.80 V
     - 1.98 V
     - Pushing
   * - tt
     - 2210.12 MHz
     - 2209.26 MHz
     - 2208.02 MHz
     - -5.8 MHz/V
   * - ss_cold
     - 2191.65 MHz
     - 2190.74 MHz
     - 2189.68 MHz
     - -5.5 MHz/V
   * - ss_hot
     - 2110.20 MHz
     - 2110.01 MHz
     - 2109.51 MHz
     - -1.9 MHz/V
   * - ff_cold
     - 2241.25 MHz
     - 2237.91 MHz
     - 2237.28 MHz
     - -11.0 MHz/V
   * - ff_hot
     - 2224.89 MHz
     - 2224.03 MHz
     - 2223.33 MHz
     - -4.3 MHz/V

The revision before, with the resistor clamp of the mid pairs and the schematic bias, read -22.7, -29.9, -17.7, -22.2 and -12.6 MHz/V in the same corner order (``signoff sim signoff/vco.toml tail --corner CORNER --samples 0``). Its frequency was still moving at the end of each 60 ns step, by up to 0.15 MHz per 5 ns at tt. The tail deck at tt of that revision, run by hand with 200 ns steps, read -16.1 MHz/V and was still moving, and its tune bench read a static pushing of -1.5 MHz/V in band 0 and +11.7 MHz/V in band 7 at vtune 0.9 V (``signoff sim signoff/vco.toml tune --corner tt --at vdd=1.62,1.98``). The slow part of the pushing was therefore a transient, and the change of revision took most of it away. The resistor clamp held tclamp to vtune through about 105 kOhm against several pF of channel capacitance, where the follower holds it through its channel in triode. The clamp and the drawn bias changed together, and no run separates them.

Amplitude loop
--------------

vco_amp holds the differential swing near its set point by steering the tail below a ceiling. The tail mirror is 84 fingers against one reference finger, which reads about 75:1 with the tail drain at 0.25 V, so the ceiling is about 1.9 times the open-loop tail of the previous revision without a larger iref. Two followers on 2 x 2 um MIMs from outp and outn share a hold MIM (vpeak), and a two-finger replica at the same gate bias with no swing gives vfloor. The set point vset is a tap on a resistor string that spans the replica's gate-source voltage, from vgb down to vfloor, and is filtered by a MIM. A lvt-input transconductor of about 24 uS (a 40 um res_high_po between its two one-unit tails) compares vpeak with vset and charges a 9.8 pF MIM (vint). vint drives a master current through an lvt nfet with a 10 um res_high_po in its source and a twelve-unit limiter below it. Two pmos copies of the master current feed diodes that drive steering fingers sixteen times their size: iref is steered away from the reference diode through 13 fingers beside it, and the vbn replica's current from vbn to vbs through 13 lvt fingers beside the replica, so the replica's resistor keeps its whole current and the tail drain stays near 0.25 V. The source resistor makes the tail fall by about 25 mA per volt of vint over most of its range, and the short steering fingers (L 0.25 um) keep each steering gate near 0.2 pF, so the actuator follows vint within tens of ns. The deepest steering is set by the fingers' geometry. Every current inside vco_amp is a unit of iref/66, built from one-eleventh copies of every device that draws on iref, so the units do not move with the steering.

Three paths act faster than the integrator. A lower stop holds vint at the steering edge: a follower from an eight-unit source (off with aac low) whose gate sits on a replica stack, an lvt diode at the master's density where the steering takes about 2% of iref under a diode four times the follower's width. A window on the set-point string drives the integrator hard outside it: while vpeak is above vhigh (10 um above vset, about 20 mV of detector error) a comparator switches two units into vint, and while vpeak stays below vlow (23 um above vfloor, about 0.9 Vpp of swing) for about 100 ns a second comparator pulls vint down with four units, so a stopped core returns to the stop and restarts near its ceiling. An overload clamp steers iref directly when vpeak passes a third tap, because at the fast corners the ceiling would swing the tank past 1.98 V long before the integrator moves. With aac low, hold clears vint and the low comparator's flag, a switched finger beside each diode takes a fixed share of about 0.46, and the clamp and the stop's source are switched off. With en low, vint is held at the ceiling and iref is pulled off.

The loop was sized in scratch decks on the schematic, with vint held at fixed values and the settled point taken where vpeak - vset crosses zero (vtune 0.9 V). These decks are not part of the project.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The floor share read 0.17 instead of its geometric value.
     - A 20 mV drop across the steering mirror starved the steered fingers.
     - A one-unit limiter, a 320 times mirror and 13 wider fingers (15.4 um) bring the floor to about 0.08.
   * - vint sat 2.5 us in the master's dead zone after en.
     - The master's threshold had to be integrated through at the transconductor's rate.
     - The dead-zone skip, four units into vint while the master is idle, off with aac low.
   * - The set point spread 3:1 over the corners.
     - The units were first copied from the varactor string diode, whose share of istr moves with the corner.
     - The units are copies of every device on iref.
   * - The clamp latched the tail low.
     - The clamp's current bypassed the unit copies, so it lowered its own threshold.
     - Copies of the clamp and of the open-loop finger join the unit sum.
   * - The transconductor and the clamp starved at ss_cold.
     - pfet_01v8 at L 2 um has a threshold of 1.0 to 1.15 V there.
     - lvt input pairs and a higher detector common mode.
   * - The start-up at ff_cold in band 7 reached 2.1 V between the tank nodes.
     - A ceiling of 6 mA at ss_hot is about 9 mA at ff_cold, and the integrator is far too slow to catch it.
     - The overload clamp. The peak is now 1.840 V.
   * - The ceiling read 5.6 mA at ss_hot while oscillating.
     - A low tail drain and clamp leakage.
     - 84 tail fingers and the replica resistor at 6.4 um.
   * - vco_amp drew 52.6 uA at ff_cold.
     - The replica ran at twice the followers' density, and the gate bias at two units.
     - A narrower replica sink and a one-unit gate bias, 45 uA at ff_hot.
   * - The supply drew 1.07 uA with en low at ff_hot.
     - Leakage into iref, multiplied by the 84:1 tail.
     - iref and the unit bias are pulled off by en (0.48 uA).
   * - The regulated swing spread from 1.15 Vpp (ss_cold) to 1.90 Vpp (ff_hot), too close to the 1.1 to 2.0 Vpp window for mismatch.
     - The set point was a unit current times a res_high_po, which rose 28% from ss_cold to ff_hot, while the detector's gain falls when hot.
     - The set point is a ratio of the replica's gate-source voltage, which falls when hot with the detector's gain. The schematic corners and crossings then regulate between 1.44 and 1.65 Vpp.
   * - aac low gave 3.24 mA of tail at tt instead of about 4 mA.
     - The overload clamp crept in as the open-loop swing grew.
     - The clamp is switched off while aac is low (3.98 mA at tt).
   * - aac falling while regulated at ss_hot in band 0 dropped the swing from 1.43 to 0.59 Vpp for about 200 ns (first cut, schematic).
     - hold cleared vint at once, but the steering gates gatea and gateb then discharged only through their diodes, so the steered share lingered on top of the open-loop share.
     - Two 1 um switches on hold pull gatea to vss and gateb to vbs. In the openloop deck at ss_hot on the extracted core (``signoff sim signoff/vco.toml openloop --corner ss_hot``), aac falling at 700 ns from 2.02 Vpp takes the swing down to the open-loop 0.909 Vpp in about 60 ns with no dip below it.
   * - On the extracted core a regulated point did not settle within its record: at tt in band 0, with vint still, the swing fell from 2.32 to 1.60 Vpp over 200 ns.
     - The clamp tap, lowered with the set point for the drawn detector's slope, sat 0.15 V above the set point. The clamp pair (L 2 um) has a soft knee, so in regulation it took about a quarter of iref, and its gate node followed with a few tens of nA into 0.4 pF of mirror gates.
     - The clamp tap back near 0.29 V above the set point (xrclamp 147 um, xrtop 181.6 um) and the clamp pair at L 0.5 um. From the same start the swing holds within 60 ns and the clamp's gate sits 0.25 V lower (scratch runs of the extracted netlist at tt, band 0, vint started at 0.5373 V: with the clamp as it was, with its output mirror cut, and with the fix).
   * - Restart from the floor at ss_hot in band 0 takes about 10 us (extrapolated).
     - With no swing the transconductor sinks only about 0.5 uA into the integrator.
     - Not fixed. A faster integrator (degeneration halved, smaller MIM) and a wind-up stop on vint were tried on copies of the cell. The faster integrator let the start-up dip to 0.78 to 0.94 Vpp, because the clamp hides the approach and vint overshoots. The wind-up stop did not hold vint, because the master current approaches its limit too slowly for a 0.9-unit threshold. A slew boost on a large negative error is the next attempt.
   * - After en with aac high the loop stopped the core for 1.4 to more than 3 us. The startup bench's 3 us free run read a smallest swing after the first rise of 0.000 Vpp at tt and ss_hot, 0.024 Vpp at ss_cold, 0.347 Vpp at ff_hot and 0.740 Vpp at tt in band 7 (1.039 Vpp at ff_cold), and openloop with aac held high for 3 us read 0 (signoff sim at each corner, extracted core of revision a872736).
     - The skip's flag was slewed by its 20 nA sink, so the skip came in late and stayed on until vint was about 0.07 V past its settled voltage, where the master had only begun to wake. The steering gates (0.7 pF each) followed the master's tens of nA with hundreds of ns of lag, the steered tail fell below the oscillation threshold, and the transconductor brought vint back at 29 mV/us.
     - The skip is replaced by the lower stop, the window drives the integrator outside it and restarts a stopped core, the master has a source resistor and drives steering fingers of L 0.25 um at sixteen times their diodes, and the transconductor is about five times faster (the loop's description above).
   * - A first cut of the stop and the window on the earlier actuator undershot to 0.85 to 1.0 Vpp at ss_cold once the high side released (scratch free runs of the extracted core with the change patched in).
     - Near the steering edge the master carried tens of nA, so the steering gates still lagged vint by 100 to 300 ns and vint ran about 15 mV past its balance.
     - The short steering fingers and the source resistor. The same runs then stayed at or above 1.47 Vpp after the first rise.
   * - With the 400 um degeneration, the loop inside the window took 3 to 10 us to settle (time constants of 1.6 to 6 us in the same scratch runs).
     - About 4.4 uS into 9.8 pF, against an actuator about half as steep as before.
     - 40 um of degeneration, about 24 uS. The time constant in the same runs is now near 1 us.
   * - A six-unit limiter on the master held ff_cold band 0 at 2.17 Vpp, above 2.0 Vpp (scratch free run).
     - Near the floor the steering fingers leave saturation and steer only 5 to 8 times their diode's current, so the master needs more than six units there.
     - Twelve units. The limiter still bounds the master's copies when vint is far above the floor.
   * - With the window and the faster transconductor, band 0 at tt regulated at 1.747 Vpp, about 5% above the earlier loop's 1.66 Vpp (settle bench).
     - Not traced.
     - vset moved from 58 to 55 um above vfloor on the unchanged string, which gave 1.679 Vpp there (settle bench, extracted core).
   * - At ss, 1.62 V, -40 C with res and cap low, band 7 held 2.26 Vpp with vint at 1.17 V, and band 0 regulated at 2.02 Vpp (settle bench of the crossings). A DC sweep there put the floor at 26% of the ceiling.
     - The 2 um pmos diode and copies of the master needed about 1.47 V of gate drive near the floor, which left the master in triode, and six steering fingers of L 0.25 um at about 0.79 V of gate kept branch at 49 mV, so the share beside the reference diode never took its full part.
     - 6 um copies and twelve steering fingers against a 6 um diode (the same sixteen to one), which bring the floor there to 20% (the same DC sweep with the change patched in), and vset 53 um above vfloor.
   * - Every regulated bench started with the low comparator's flag high, so its sink pulled vint down by up to 10 uA while the swing built (held runs of the settle bench, scratch).
     - At the bare operating point there is no swing, so the flag sits high.
     - An 8 um MIM on the flag delays the pull by about 100 ns, longer than a swing takes to build, hold clears the flag, and the regulated benches start the flag low by .ic, as they start vint.
   * - With aac low at ss_hot in band 0 the swing is 0.759 Vpp at vtune 0.9 V and 0.693 Vpp at 1.4 V (scratch runs of the extracted core of revision 4b0a7d4, 500 ns from the operating point).
     - The open-loop share is about 0.46 of the ceiling at every corner, and ss_hot in band 0 needs more tail than that for 0.8 Vpp; its regulated point steers the least of the five corners.
     - Not fixed. aac low is for characterisation only, and the pin tables say so (vco_openloop_slow_hot).
   * - With aac high a band step from 111 to 000 at vtune 0.9 V stops the core: below 0.8 Vpp for about 100 ns at tt and 435 ns at ss_hot (scratch runs of the extracted core of revision 4b0a7d4, started regulated in band 7).
     - vint settled for band 7 leaves too little tail for band 0. With no swing, vpeak sits only about 30 mV below vlow at ss_hot, so the low side's flag rises at about 0.9 V/us and never switches, and the transconductor alone lowers vint at about 57 mV/us.
     - Not fixed (vco_loopstep_band_change). Acting on the band pins' edge is the next attempt.

Regulated benches
-----------------

Every regulated point of tune, bands, rails, edges, tail, startup, loopstep, noise and the model bench starts with the integrating MIM at its settled voltage for its corner and band code, from ``benches/integrator_ic.inc``; the rails bench's four points (bands 0 and 7 with vtune at 0 V and at vdd through 10 ohm) have entries of their own at the main corners, found by the same runs as codes 8 to 11. ``scripts/settle_table.tcl`` writes that file from the settle bench's runs (``make settle-table``, outside CI), and the file says how each entry was found. The settle bench holds vint at 0.2 to 1.2 V and brackets the sign change of the current that holds it, narrows the bracket by four halvings, holds it 10 mV either side for the slope df/dvint and a closer start, lets the loop run free for 2.4 us at a 16 ps step and extrapolates the settled voltage from three means of that run, at 1.2, 1.8 and 2.4 us. An 80 ns check run from there gives the dip of vint while the oscillation and the detector start, and a point starts that much higher. The deck cannot see the corner's name, so ``benches/corner_index.inc`` tells the five main corners apart by supply and temperature, the typical process at -40 and 85 C likewise (the tail bench's mismatch rows), and the crossings pass a corner_index parameter from signoff/vco_crossings.toml. A point fails, and counts in failed_points, when vint moves from its settled voltage by more than 0.5 MHz's worth (its largest distance over the record times the slope), besides the two-window test.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The generated table collapsed to -14.4 V.
     - ngspice's compose read "0.59 -1 -1" as one subtraction.
     - Every generated value stands in its own parentheses.
   * - A comparison in a control-block let wrote a file.
     - ``<`` in let is taken as input redirection.
     - Comparisons in let use lt, ge, and, or.
   * - signoff/vco_core.toml's off bench stopped on an ngspice error (CI run of revision 49cc2b6).
     - The shared fixture set the integrator's start on xdut.xcore.xamp.vint, and the core as signoff extracts it alone carries no such node.
     - The start is its own include (benches/integrator_start.spice), read by the regulated benches only.
   * - The regulated_swing_bands rows printed no value (measurement run of revision d57c9cc).
     - The bands post script printed the stress and overlap figures but not the swing.
     - It prints swing_min_vpp and swing_max_vpp with the same lines as the tune summary, and a test case checks them.
   * - The held vint's zero sat up to 70 mV from the free loop's settled voltage.
     - The holding source also carries the dead-zone skip's charge, which the free loop does not balance.
     - The bracketing uses the detector error vpeak - vset instead of the holding current.
   * - With the clamp idle, a free run from the detector error's zero still moved by 3 mV/us at ss_hot in band 0, about 9 mV from its balance.
     - The transconductor's offset: the free loop balances where its output current is zero, not where vpeak equals vset.
     - The bracketing uses the holding current again; the earlier 70 mV came with the creeping clamp. The skip makes that current jump by four units where the master wakes (+7.3 uA at 0.45 V and -0.31 uA at 0.7 V at tt in band 0, where the core stops), so four halvings narrow the bracket to about 16 mV before the interpolation. The free runs of tt band 0, ss_hot band 0 and ff_cold band 7 then stay within 0.2 mV over 450 ns (settle bench, extracted core).
   * - A point started at the settled voltage read 0.5 to 0.8 MHz of drift.
     - The oscillation and the detector's start dip vint by 0.2 to 3 mV in the first 20 ns.
     - Each point starts higher by the dip of the generator's check run, and the drift is measured against the settled voltage.
   * - The settle runs of the whole band plan ran out of memory with eight of them side by side (4.5 GB each at the fourth band code, and growing).
     - ngspice keeps every earlier plot of a run.
     - A settle run can take one band code alone (only_code), and the generator joins the runs of a corner.
   * - The openloop bench took 290 s for 1.9 us.
     - 10 ps samples of the seeded noise current held the time step down.
     - 50 ps samples with the same density and a 1 us record.
   * - An envelope from zero crossings cannot see a stopped core.
     - A stopped core has no crossings to time.
     - loopstep and openloop take the largest absolute value in 1 ns windows.
   * - A case that failed stopped the loopstep post script before the restart case was printed.
     - The first error ended the script.
     - Every case prints first, and the script fails at the end.
   * - The settle bench's 450 ns free run no longer converged (tt band 0: means of 0.6386, 0.6389 and 0.6393 V).
     - The loop now moves with a time constant near 1 us.
     - A 2.4 us free run at a 16 ps step, with its means at 1.2, 1.8 and 2.4 us. tt band 0 then reads 0.6296, 0.6300 and 0.6301 V.
   * - A 3 us free run from en took about 120000 time points per us at a 16 ps step (baseline deck at tt, scratch).
     - ngspice stops at every sample of the trrandom tank noise, which came every 50 ps (10 ps in the startup deck).
     - The free runs sample the noise every 200 ps and are held to the 16 ps step, about 66000 points per us. t90 at tt read 75.4 ns in the startup bench (extracted core of revision a872736) against 76.2 ns with 10 ps samples and a 4 ps step.
   * - The bias bench with its mismatch and crossing runs took about 44 core-minutes of CI, 66 s a run at tt.
     - Each run simulated the oscillating core for 600 ns at a 20 ps step, which the bias's start-up does not need.
     - The tank gets the inductor's two metal halves without their inductance, and the step is 100 ps: 9 s a run. t_start_ns at tt read 62.07 ns against 63.51 ns with the oscillating core in scratch runs on the cells before the loop's last changes (the same deck at 20 ps without the inductance also read 62.07 ns); on the final cells the CI run of revision 6702702 reads 62.25 ns.
   * - rails_settled read one point at tt: band 7 with vtune at vdd drifted by 0.532 MHz's worth against 0.5 MHz (CI run of revision 4b0a7d4).
     - The rail points started from the table's voltage for vtune 0.9 V. With the faster transconductor their record sat 0.35 to 0.45 mV below it and still moved about 0.1 mV towards the rail's own balance.
     - The settle bench finds the rail points' own voltages as codes 8 to 11, and the rails bench starts from them. Band 7 at vdd then settles 5.9 mV below its vtune 0.9 V voltage at tt, and every rail point drifts by at most 0.13 MHz (rails bench at each corner, signoff sim, extracted core of revision d65f225).
   * - The band change in loopstep never settled within its record.
     - The loop of that revision needed about 10 us to settle after a band change (schematic).
     - The CI deck keeps the supply step, and loopstep_long (``make loopstep-long``) records the band change and the restart for 12 to 14 us.

An 8 ps maximum step was checked once against 4 ps on the first 700 ns of loopstep (schematic, tt): vint agreed within 0.01 mV and the envelope within 0.25%, and the run took 77 s against 153 s.

Layout of the loop
------------------

Each drawn block has its own Magic script in layout/, sourced by ``layout/vco_core.tcl``, with the drawing helpers that the three namespaces of the previous script repeated in ``layout/draw.tcl``. The split was checked by an XOR of the flattened GDS against the previous script's, with the klayout module, before vco_amp was added: every layer and label was identical. vco_amp (217 x 208 um) sits below the bank, off the tank bus, and a 7 um stub of the bus reaches its coupling MIMs. The core grows to 259 x 670 um, mostly for the integrating MIM. The followers, the replica and the gate diode are one common-centroid group with dummies on the tank axis, the two sinks share one centroid, the transconductor and clamp pairs are interdigitated, and the coupling MIMs are mirrored about the axis with the replica's on it. Extracted twice the same way, with and without vco_amp's contents, the tank nodes carry 3.22 fF (outp) and 3.19 fF (outn) more with it, about 1.1 fF of each to the follower's gate.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - A Tcl error inside a block script left the old GDS in place, and it looked current.
     - Magic ended with status 0 after the error.
     - Each layout rule deletes its GDS before Magic runs.
   * - A 0.8 um via4 and a 0.2 um via3 produced no cuts.
     - Magic's via areas include their enclosure.
     - The vias are drawn at 1.2 um and 0.32 um.
   * - Metal4 over the 2 um coupling MIMs broke Magic's MIM contact rule, and pads near the plates broke capm.2b_a and capm.11.
     - A MIM plate wants its contact clear of other metal4, and 1.2 to 1.34 um of space.
     - Connections leave beside the plates, pads keep 1.3 um, and MIMs stand 1.5 um apart.
   * - The 63 x 63 um integrator came out 30 x 30 um and failed LVS.
     - The MIM generator stops at 30 um a side.
     - The integrator is nine 23.33 um units, and the set-point filter two units.
   * - Stacked on the tank bus, vco_amp added about 20 fF per tank node.
     - The longer bus carries about 0.15 fF per um.
     - vco_amp sits below the bank with a 7 um stub.
   * - The replica MIM's vss tab shorted gaterep to vss.
     - The tab crossed its own gate track.
     - It reaches vss over the last dummy's riser.
   * - A single 18.2 um finger of xcopys gave 67 latch-up errors (LU.2).
     - The taller row left diffusion more than 15 um from a tap.
     - Two 9.1 um fingers.
   * - xrtop at 181.6 um does not fit one resistor line.
     - The block is 176 um wide.
     - Two segments in series, which LVS joins.
   * - On the first extraction the loop could not balance at any integrator voltage: at tt in band 0 the detector error (vpeak - vset) stayed between -0.10 and -0.16 V from vint 0.2 to 1.2 V (settle bench), so every corner would sit at its ceiling.
     - The follower gates and the replica's gate joined their two routing channels through buses at the block's edge, so gatep carried 42 fF and gaten 49 fF of wiring against their 8 fF coupling MIMs, 20 and 15 fF of it to the replica's gate. The detector's gate swing fell to about a quarter of the tank's.
     - The three gates join their channels by metal4 straps beside the followers. gatep now carries 8.2 fF, gaten 12.5 fF and gaterep 12.8 fF of wiring, and DRC and LVS still pass.
   * - With the straps the extracted loop balanced near 2.3 Vpp at tt, above the 2.0 Vpp bound: the error read +0.05 V at 3.0 Vpp (vint 0.45 V) and -0.156 V with no swing.
     - The remaining gate wiring still lowers the detector's slope to about two thirds of the schematic's.
     - The set-point and clamp taps were lowered to two thirds of their height on the string (xrset 87 to 58 um, xrclamp 118 to 79 um, xrtop 181.6 to 249.6 um, the string's total kept).
   * - vco_amp listed a port istr that no device inside it used, and the drawn cell carried no istr label, so the block could not be compared with its schematic alone. The LVS of vco_core matched all the same, because istr reaches vco_var there.
     - The unit currents were first copied from the varactor string's diode on istr, and the port stayed when they became copies of the devices on iref.
     - The port is gone from vco_amp and from its instance in vco_core. The extraction of vco_core is unchanged. With a GDS of each block written by its own script and a scratch configuration of kind analog, ``signoff run --only lvs`` matches vco_gm, vco_var, vco_bank and vco_amp alone; with the port, vco_amp's failed on "the port istr has no label on a drawn shape of the top cell".

Regulated points on the extraction
----------------------------------

On the extracted core of revision 49cc2b6, with the integrator started at the settle bench's voltage, the envelope of a tune point had not settled by the end of its 80 ns record: in the settle bench's check run at tt in band 0 the swing fell from 2.24 to 2.03 Vpp between 30 and 80 ns while vint moved by 0.12 mV. A run of the extracted netlist with every node of vco_amp saved (scratch deck from the tune bench's run folder, tt, band 0, vint started at 0.5373 V, 400 ns) traced it to the overload clamp: the swing settled at 1.60 Vpp only after 200 ns, with the clamp's gate node 54 mV above its rest and iref 30 mV lower. With the clamp's output mirror cut the same start held 2.42 Vpp within 40 ns. The clamp's tap had been lowered with the set point for the drawn detector's slope (Layout of the loop), which left it 0.15 V above the set point, inside the soft knee of its L 2 um pair. The fix and the bracketing on the holding current are in the failure tables above. With them, every entry of the regenerated table settles (free runs within 0.2 mV over 450 ns) but ss_cold bands 0 and 2, whose free runs still move by 0.1 mV in 150 ns, about 0.001 MHz over a record; the table marks them and they stand in signoff/pending.

In the measurement run of revision d57c9cc (all configurations in a fresh clone, extracted core and bias, before the bank change below) no tune, bands or rails point failed its two-window or drift test at any corner, and no crossing point either. The regulated swing read 1.47 to 1.80 Vpp over the tune points and 1.31 to 1.97 Vpp over the crossings.

Regulated swing and the band plan
---------------------------------

The open-loop core swung up to 3.2 Vpp at ff_cold, and a larger swing raises the varactors' mean capacitance, so the fast corners sat lower in frequency than their capacitance alone would put them. Held near 1.8 Vpp, band 0 at ff_cold rose to 2.3462 GHz at vtune 0.9 V (settle check run) and 2.3085 GHz at 1.4 V (tune bench of the measurement run), against coverage_low's 2.30 GHz, and to 2.3472 GHz at ss, 1.98 V, -40 C with res and cap low. A larger bank moves band 0 down and band 7 only a little, because an off cell adds its switch's small capacitance in series. Bank MIMs of 12.5 um instead of 11.85 um (scratch runs from a copy of the project with the table of the smaller bank) gave band 0 at ff_cold 2.2946 GHz at 0.9 V, 2.3321 to 2.2632 GHz over the bands bench, 15.5 MHz of overlap between bands at ff_cold, band 7 at ff, 1.62 V, 85 C with res and cap high 5 MHz lower (2.5405 GHz at 0.9 V), and band 0 at ss, 1.98 V, -40 C with res and cap low 2.3324 GHz at 0.9 V. That crossing needs about 40 MHz more below 0.9 V, so the cells are now 12.7 um (about 330 fF a side). In the CI run of revision d96a48f band 0 reaches 2.244 GHz at ff_cold and 2.280 GHz at that crossing, band 7 2.673 GHz at ss_hot and 2.621 GHz at ff, 1.62 V, 85 C with res and cap high, and adjacent bands overlap by 9.1 MHz at worst (ss_cold).

Tail current with the loop closed
---------------------------------

Before this revision the tail bench failed to run: signoff renames the inner nets of an extracted cell placed at the top of a deck, so ``.ic v(xcore.xamp.vint)`` became xcore.xamp_vint, a node that the joined extraction does not have. The bench now places core, bias and inductor in a wrapper of its own. Run so (``signoff sim signoff/vco.toml tail --corner tt``, extracted core, the table of the smaller bank), the tail with the loop closed and vint held at its settled voltage falls from 3.24 mA at 1.62 V to 2.31 mA at 1.80 V and 1.85 mA at 1.98 V (60.6%), while open loop it moves from 3.94 to 4.02 mA (2.1%). vint holds within 1 mV, the master's pmos diode keeps its source-gate voltage, and the steering gate gatea rises by about 18 mV over the range. Three scratch changes of the extracted netlist left that rise in place: the master's pmos diode and its copies at L 4 um (the tail still fell to 2.02 mA), lvt pmos at L 2 um (1.68 mA), and a cascode on the master nfet with its gate on nbias, alone and with the L 4 um copies (2.12 and 2.31 mA). Its source was not traced; the same path set loopstep's envelope after a supply step.

With the master's 10 um source resistor and the short steering fingers of the loop's present form (Amplitude loop), the tail with vint held changes by 1.41% (ss_hot) to 3.86% (ss_cold) from 1.62 to 1.98 V, and by at most 6.06% in the 30 mismatch samples (tt at -40 C), so tail_supply and tail_supply_mismatch are met; after loopstep's 0.1 V supply step the envelope deviates by 3.8% (tt) to 5.7% (ss_hot) (tail and loopstep benches, extracted core, CI run of revision 4b0a7d4). No run separates the part of the source resistor from that of the steering fingers.

Real-number model with the loop
-------------------------------

With aac high the model's integrator moves at the slope that the detector's block run gives for the present amplitude, and the tail current at that integrator voltage scales the pairs' fundamental current. The tail current comes from a DC sweep of the core with vint held from outside, the open-loop current from the same deck with aac low. The frequency follows the regulated amplitude through the core's tables, and a tail away from the fit point adds the pairs' capacitance per ampere, taken from a staircase started at band 7's settled integrator voltage. With aac low the tail is the open-loop current and the integrator is cleared, as hold clears vint. With aac high the integrator never falls below VINT_STOP, the voltage of the stop's lvt replica diode from the same DC deck, so the model's loop starts at the steering edge as the circuit's does; the window's currents are part of the detector run's slopes. The model's own bench checks that the integrator sits at the stop while the swing grows, that the loop settles to the set point, that aac low gives the open-loop amplitude, that four times the integrator rate settles at least twice as fast, and the tail's capacitance.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The set point read 1.78 Vpp in the model against 1.49 Vpp in the transistors (schematic, tt).
     - The integrator's slope was first taken from the 8 ns steps of the staircase, too short for the detector's hold.
     - A detector run of its own, nine levels of 30 ns.
   * - The bits' tables carried the change of the tail between bands.
     - Each bit's staircase started at its own band's settled integrator voltage.
     - Every staircase starts at band 0's, and the tail's own effect comes from the current run.
   * - Band 7 read 1.9% low against the transistors (schematic, tt).
     - Band 7 regulates at a lower tail than band 0, which lowers the pairs' capacitance, and the first cut had no such term.
     - Capacitance and harmonic tables per ampere of tail from a staircase at band 7's integrator voltage.
   * - The model's run of the compared points and the band plan (about 60 us of simulated time) took over 20 minutes in Icarus.
     - The envelope was updated every 50 ps through the table look-ups.
     - The model bench updates the envelope every 200 ps. At tt the frequency moved by less than 1 part in 10^6 and the run took 1.4 s per microsecond instead of 4.4 s.
   * - The transistor points of the model bench started at the ceiling.
     - The deck saved its probes before the corner's operating point, so v(celsius) was not kept and the corner index read -1.
     - The settled-start includes come before the save, and the bench fails on the ngspice error line.
   * - The model bench took over 20 minutes at each corner and set the length of the whole CI run (revision 49cc2b6: about 7 minutes of block runs, 2 of the detector run, 3 of Icarus and 11 of transients at tt).
     - Every transistor run used the tune bench's 4 ps step, and the model walked its loop at the circuit's rate for 10 us and 4 us per band.
     - Block runs, detector run and transients at an 8 ps step, which reads about 0.08% below 4 ps (noise bench, Time step); the model run at sixteen times the integrator rate (RATE_SCALE), 3 us after en and 1.2 us per band change, because its compared points are settled ones. At four times the model was still walking down from its ceiling in band 0 after 3 us (integrator 0.363 V against 0.574 V, model bench of the CI run of revision d57c9cc at tt), which read 3.4% low in band 0 and 4.6% low in band 7; at sixteen times, on that run's fitted package, the integrator reads 0.578 V in band 0 and 0.604 V in band 7, within 0.16% of the frequencies of the run with four times the rate, 10 us and 4 us. Moving the model bench to the head of signoff/vco.toml did not make it start first, because signoff schedules the benches by its own order, so the list keeps its old order.

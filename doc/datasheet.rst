2.4 GHz LC VCO core
===================

The core is a complementary cross-coupled LC oscillator for the frequency synthesizer of a low-power 2.4 GHz transceiver on SKY130. A pfet_01v8_lvt pair and an AC-coupled nfet_01v8_lvt pair on an nfet_01v8 tail drive a tank built around one centre-tapped symmetric inductor of 2.0 nH. Coarse tuning is a 3-bit bank of switched cap_mim_m3_1 units on static band pins, and fine tuning is a set of mirrored inversion-mode pfet_01v8 varactor pairs on vtune. A beta-multiplier bias with its own start-up circuit sets the ceiling of the tail current and the varactors' bias string, and an amplitude-regulation loop steers the tail below that ceiling so that the differential swing stays near its set point. The inductor is a lumped model built with the distributed capacitance model. It is not drawn, and the synthesizer's layout supplies it across outp and outn.

Every figure in this datasheet comes from the runs named under Sources. vco_core and vco_bias are simulated from their extracted layouts (capacitance only) and vco_ind, which is not drawn, from its schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one supply for core and bias, fed through up to 1 ohm and 1 nH; the core carries about 20 pF of decoupling
   * - en
     - input
     - CMOS
     - high runs the bias and the core; low leaves only leakage
   * - vtune
     - input
     - 0.4 to 1.4 V in lock, 0 V to vdd safe
     - fine tuning from the loop filter; KVCO is negative
   * - band0, band1, band2
     - input
     - CMOS, static
     - band code, 000 the lowest frequency and 111 the highest
   * - aac
     - input
     - CMOS, static
     - high regulates the swing to its set point; low holds the tail at a fixed share of its ceiling, open loop, for characterisation only: it does not meet the swing row at the slow, hot corner (failing there; 0.76 Vpp at vtune 0.9 V and 0.69 Vpp at 1.4 V at ss_hot in band 0, scratch runs of the extracted core of revision 4b0a7d4)
   * - outp, outn
     - output
     - about 1.2 V common mode
     - tank nodes, each loaded by about 40 fF of divider input
   * - inductor ports
     - passive
     -
     - outp and outn connect to the inductor's ends; its centre tap carries no DC current and is left open

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - load on outp and outn
     - 40 fF each, divider input
   * - inductor
     - 2.0 nH differential, Q 8 at 2.4 GHz and 27 C, as vco_ind
   * - vtune source
     - loop filter, 10 kOhm source resistance in the benches
   * - band and en sources
     - CMOS levels through 1 kOhm in the benches

The corners of every table are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with the resistors and capacitors at their high corner with ss and their low corner with ff.

Frequency plan
--------------

The eight bands cover 2.30 to 2.60 GHz at every corner, and adjacent bands overlap. Each band's range below runs from vtune 1.4 V to 0.4 V (bands bench, 80 ns transients, frequency from the last two 5 ns windows).

.. include:: tables/band_ranges.rst

.. figure:: plots/frequency.png

   Frequency against vtune for every band at tt from the real-number model, with the transistor points as markers and the range over the five corners shaded.

Tuning gain
-----------

KVCO is negative in every segment. Within band 0 and within band 7 the largest segment is at most 3 times the smallest (rows kvco_ratio_low and kvco_ratio_high).

.. include:: tables/kvco.rst

.. figure:: plots/kvco.png

   KVCO of each tuning segment, placed at the segment's middle vtune, for bands 0 and 7 at the five corners.

Swing, current, start-up and settling
-------------------------------------

.. include:: tables/corners.rst

The swing is differential, peak to peak, across the tune bench's points. The supply current is the core's and the bias's together. The tail current and its change come from one oscillating run whose supply steps 1.62, 1.80 and 1.98 V. Frequency pushing is the slope of the settled frequency over the same steps, in band 0 at vtune 0.9 V. Start-up is the time from en's rising edge until the differential envelope reaches 90% of its final value, with the supply already up and growth from seeded tank noise. Band settling is the time from the band pins' edge until the frequency stays within 0.5 MHz of its final value. The supply current with en low is taken from a transient, with band codes 000 and 111.

.. figure:: plots/startup.png

   Differential envelope after en at the five corners, band 0, vtune 0.9 V.

The band pins are static. After the band code steps from 000 to 111 or back while the core oscillates at vtune 0.9 V, the frequency settles as below (bandstep bench, run outside CI by ``make settling`` on revision 5cc71ba, before the amplitude loop). The table holds for the open-loop core only. The bank's plates recharge through their dividers, so the time is longest at the slow corners.

With aac high, a step from 111 to 000 stops the oscillation (failing). In scratch runs of the extracted core of revision 4b0a7d4 at vtune 0.9 V, started regulated in band 7 with the integrator at its settled voltage, the swing is below 0.8 Vpp from about 8 to 107 ns after the edge at tt (below 0.02 Vpp for about 55 ns) and from about 17 to 450 ns at ss_hot (below 0.02 Vpp for about 315 ns). The core restarts by itself as the transconductor lowers vint, and 2 us after the edge it swings 1.53 Vpp at tt and 1.21 Vpp at ss_hot, still below its settled swing in band 0. At ss_hot the window's low side does not act within that time: with no swing, vpeak sits only about 30 mV below vlow, so the comparator's flag rises at about 0.9 V/us.

.. include:: tables/settling.rst

A railed vtune puts at most 1.98 V across any varactor oxide (row varactor_oxide_rails). vtune drives only gates and the drain of the mid pairs' clamp follower, whose sink takes a few tens of nA, so the DC current into vtune stays below 0.1 uA over the tuning range (row vtune_current). It is taken from the operating point of each tune point.

Amplitude regulation
--------------------

With aac high, vco_amp holds the differential swing near its set point by steering the tail below a ceiling of 84 times the reference current. The figures below are from the CI run of revision 4b0a7d4 (extracted core and bias), with every regulated point started at its settled integrator voltage. They are not in the tables further down, which are the open-loop core's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set point (model bench)
     - Regulated swing, tune points
     - Supply current, tune points
     - Start-up to 90%
     - Smallest swing, 3 us free from en
   * - tt
     - 1.72 Vpp
     - 1.58 to 1.64 Vpp
     - 3.70 mA
     - 74.8 ns
     - 1.45 Vpp
   * - ss_cold
     - 1.73 Vpp
     - 1.55 to 1.62 Vpp
     - 3.03 mA
     - 97.6 ns
     - 1.47 Vpp
   * - ss_hot
     - 1.62 Vpp
     - 1.43 to 1.57 Vpp
     - 5.36 mA
     - 129.8 ns
     - 1.52 Vpp
   * - ff_cold
     - 1.87 Vpp
     - 1.78 to 1.80 Vpp
     - 2.55 mA
     - 48.4 ns
     - 1.70 Vpp
   * - ff_hot
     - 1.77 Vpp
     - 1.69 to 1.75 Vpp
     - 4.41 mA
     - 57.7 ns
     - 1.43 Vpp

The last column is the smallest 20 ns window of swing after the first window past 0.8 Vpp, in the startup bench's 3 us run from en with aac high in band 0 (1.49 Vpp in band 7 at tt). After en the integrator starts at a lower stop near the steering edge, so the core starts near its ceiling; a window around the set point drives the integrator hard while vpeak is above it, and pulls it to the stop when the swing stays below about 0.9 Vpp for about 100 ns. Over the eight crossings the regulated swing is 1.30 to 1.95 Vpp. With aac low at tt the swing is 1.89 Vpp and the supply current 4.29 mA. After a 0.1 V supply step the envelope deviates by 3.8% (tt) to 5.7% (ss_hot) and settles within 12 to 39 ns. The noise bench estimates the loop's crossover from its held runs at 24 kHz (ss_hot, band 0) to 127 kHz (ff_cold, band 0). Open items (``signoff/pending``): the start-up from the stop overshoots the settled amplitude by 33% (ss_hot) to 126% (ff_cold), which puts up to 2.45 V on the on-state bank switch; from vint at the supply at ss_hot the core does not restart within 2 us, because the window's low side switches only partly there; and a band step from 111 to 000 stops the core, as the band pins' paragraph above says.

Phase noise
-----------

The phase noise at 1 MHz offset is an estimate, because ngspice has no periodic noise analysis. It adds two parts in power. The tank's part follows Leeson's formula, with the tank Q from the inductor, bank and varactor losses at the oscillation frequency and the noise factor of the gm cell from .noise at its operating point. The tuning part is the frequency noise of the varactor bias nodes at 1 MHz, from .noise of the gate-to-channel voltage of each varactor group weighted by that group's frequency sensitivity. The figure is printed for the worse of band 0 and band 7 at vtune 0.9 V, which is band 7 at every corner. The design notes give the method and the contributions in full.

Real-number model
-----------------

``model/vco.sv`` is a real-number SystemVerilog model of the whole VCO for synthesizer simulations. It runs in Icarus Verilog (``iverilog -g2012``) with the package ``vco_fit``, which holds its tables and is written for each corner by the model bench from block runs of the extracted core, the bias and the inductor.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - en
     - logic
     - high starts the bias delay, then the envelope grows
   * - aac
     - logic
     - high: the integrator walks the tail down from its ceiling to the set point; low: the open-loop tail
   * - band[2:0]
     - logic
     - band code
   * - vtune
     - real, V
     - tuning voltage; the tables cover 0.2 to 1.6 V and hold their end values beyond
   * - vdd
     - real, V
     - supply; its effect is taken from one block run 0.1 V above the corner's supply
   * - outp, outn
     - real, V
     - differential waveform about the tank's common mode
   * - amplitude
     - real, V
     - differential peak of the envelope
   * - frequency
     - real, Hz
     - oscillation frequency, 0 while the core is off
   * - control
     - real, V
     - the integrator's voltage, 0 at the ceiling

The frequency follows omega^2 = 1/(LC) - (R_s/L)^2. L and R_s are the inductor's, at the corner's temperature. C is the sum of the core's capacitance at its bias point (vtune, the amplitude and the supply, with each band bit adding its own weight) and the inductor's own. The reactive power of the core's harmonic currents lowers omega by a Groszkowski term taken from the same block runs. The amplitude is the one at which the core's fundamental current, which the tail current sets, times the tank's parallel resistance returns the amplitude. After en rises the envelope waits for the bias delay and then grows from the tank's thermal noise at the rate given by the net conductance over twice the tank capacitance. Parameters ``STEP_PS`` and ``UPDATE_PS`` set the waveform's time step (10 ps) and the envelope's (50 ps; the model bench uses 200 ps), and ``RATE_SCALE`` multiplies the integrator's rate (1; the model bench uses 16, because it compares settled points only).

The model bench runs 22 transistor transients per corner (the ten tune points and the sixteen bands points) and the model at the same points. Its worst error over both sets is the row model_agreement, at most 1.5%. The worst error at every corner is in the table of figures above, and the points at tt are below.

.. include:: tables/agreement.rst

Layout
------

.. figure:: plots/layout.png

   vco_core as drawn by ``layout/vco_core.tcl``: decoupling, bank, varactors and gm cell stacked about the tank axis, with the tank bus on metal5.

The drawn core is 259 x 691 um and the drawn bias 65 x 174 um (bounding boxes of build/layout/*.gds of this revision). outp and outn are pinned on metal5 at the top edge of the core (x from -16 to -6 um and from 6 to 16 um about the tank axis), where the inductor attaches. vdd and vss are metal3 straps along both sides, pinned at the bottom left corner, and the other pins reach the core's left edge on metal2.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
     - Source
   * - band ranges, KVCO, figures by corner, frequency and KVCO plots, start-up plot
     - CI run of revision 5cc71ba in a fresh clone (``.ci/run``, ``signoff run signoff/vco.toml``), run folders of build/signoff/vco/spec
     - extracted vco_core and vco_bias, vco_ind schematic
   * - frequency curves and model error
     - model bench of the same CI run
     - model, with its tables from block runs of the extracted core and bias and the inductor schematic, against transistor transients of the extracted core and bias
   * - phase noise
     - noise bench of the same CI run
     - estimate from .noise and the tank Q, extracted core and bias
   * - band settling
     - ``make settling`` of revision 5cc71ba
     - extracted vco_core and vco_bias, vco_ind schematic
   * - layout plot
     - ``make plots`` of revision 5cc71ba
     - drawn layout of vco_core, build/layout/vco_core.gds

The tables and plots below Pins and Operating conditions are those of revision 5cc71ba, the open-loop core before the amplitude loop, and were not written again for this revision: ``make tables`` needs ``make settling`` of the same revision, which was not run. The section Amplitude regulation gives the loop's figures of revision 4b0a7d4.

The tables in ``doc/tables/`` are written by ``make tables`` (``scripts/datasheet_tables.tcl``) and the plots in ``doc/plots/`` by ``make plots`` (``scripts/plots.tcl``) from those run folders, and neither is edited by hand.

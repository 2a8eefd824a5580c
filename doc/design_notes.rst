Design notes
============

Each entry records a design failure met while building the core, its cause and the fix. Figures name the run that made them and come from the schematic unless stated otherwise.

Inductor model
--------------

The first cut of vco_ind gave a differential Q of 8.45 at 2.4 GHz and 27 C (``signoff sim signoff/vco.toml inductor --corner tt``), above the 7.8 to 8.2 window. The series resistors had been sized for the track's DC resistance alone, but the substrate branches load the tank less than estimated under differential drive. The effective length of each half's res_generic_m5 was raised from 760 um to 800 um, which gives Q 8.03, l_diff_nh 2.000 and srf_ratio 1.645 in the same run.

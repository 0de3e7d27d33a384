Recorded runs
=============

These runs sit outside CI. Each is a make target that runs ``signoff sim`` on ``runs/recorded.toml``, which includes the strip's configuration and adds the crossing corners and the run decks in ``runs/``, or, for ``make acquire``, on the strip's configuration itself. The forced common-mode, offset-range, error-current and crossing runs were made before the core was drawn (commit ab30e8a and earlier), on the core's schematic with its estimated wire loads, and were not rerun on the extracted core. The acquisition runs and the last section use the extracted core.

Forced common mode of the caps
------------------------------

``make forced_cm`` drives CAPP and CAPN through 1 kΩ from bench sources on a copy of the integrator's level (output stage, bias, differencing stage and cell 1 as the load, the OTA's sink diodes fed by bench currents). The caps' common mode is swept from 0 V to 0.45 V at three differences, 0 and ±0.2 V, in both modes (``runs/forced_cm.sp``). The table gives the largest change of CORP − CORN over the sweep at a difference of ±0.2 V, the largest change of the two correction currents (xmc1 and xmc2 in the differencing stage) relative to their value at a 0.3 V common mode, and the range of the correction gates' common mode about VREF.

.. list-table:: Forced common mode, 0 V to 0.45 V (forced_cm, schematic)
   :header-rows: 1

   * - corner
     - mode
     - CORP − CORN at 0.3 V (mV)
     - its change over the sweep (mV)
     - largest change of a correction current (%)
     - gate common mode about VREF (mV)
   * - typ
     - 0
     - 198.4
     - 2.64
     - 0.6
     - -6.6 to -1.8
   * - typ
     - 1
     - 198.4
     - 2.64
     - 0.47
     - -6.6 to -1.8
   * - slow
     - 0
     - 192.8
     - 3.41
     - 0.56
     - -10.9 to -5.6
   * - slow
     - 1
     - 192.8
     - 3.41
     - 0.48
     - -10.9 to -5.6
   * - fast
     - 0
     - 200.6
     - 2.53
     - 0.94
     - 10.1 to 14.7
   * - fast
     - 1
     - 200.5
     - 2.53
     - 0.6
     - 10.1 to 14.7
   * - slow_cold
     - 0
     - 195.4
     - 4.41
     - 1.91
     - -1.8 to 4.7
   * - slow_cold
     - 1
     - 195.4
     - 4.41
     - 0.83
     - -1.8 to 4.7

With the caps' difference at zero, CORP − CORN stays within 1 µV over the whole sweep at every corner. A 0.2 V difference at the caps gives 193 to 201 mV at the gates, a gain near 1, and the largest change over the sweep is 4.4 mV (2.3 %) at slow_cold. Both correction currents change by less than 2 %, so the correction does not hang on the caps' common mode.

Offset range
------------

``make offset_range`` gives the whole strip a DC input offset at slow_cold, split ±half about the 0.75 V input common mode through the 500 Ω sources, and finds one operating point for each of ±15, ±17.5, ±20, ±22.5 and ±25 mV in both modes (``runs/offset_range.sp``). A point counts as cancelled when cell 7 sits within 20 mV of balance with VREF settled. An operating point that ends off balance with less than 50 mV of correction is the homotopy's rest state, a point that ngspice did not find, and is counted as undecided rather than as the end of the range.

.. list-table:: Input offset at slow_cold (offset_range, schematic), CORP − CORN in V
   :header-rows: 1

   * - offset (mV)
     - mode 0
     - mode 1
   * - +15
     - cancelled, 0.272
     - cancelled, 0.298
   * - +17.5
     - cancelled, 0.324
     - cancelled, 0.351
   * - +20
     - cancelled, 0.409
     - undecided
   * - +22.5
     - undecided
     - undecided
   * - +25
     - undecided
     - not cancelled, 0.528
   * - −15
     - cancelled, −0.272
     - undecided
   * - −17.5
     - undecided
     - undecided
   * - −20
     - cancelled, −0.409
     - cancelled, −0.410
   * - −22.5
     - undecided
     - not cancelled, −0.496 (cell 7 21 mV off)
   * - −25
     - undecided
     - not cancelled, −0.528

The loop cancels 20 mV in mode 0 on both sides, and in mode 1 20 mV on the negative side and 17.5 mV on the positive side, where the 20 mV point is undecided. In mode 1 the correction stops near ±0.53 V at the gates, so the range ends between 20 and 22.5 mV. Of the 20 operating points, 9 were undecided, so the end of the mode 0 range above 20 mV is not known from this run. The tone bench's 15 mV (function_corners) lies inside the range in both modes.

Error current on the cap pair
-----------------------------

``make error_current`` runs the integrator with its inputs balanced by a gain cell whose inputs sit at its own output common mode, and the correction gates of a differencing stage as its load (``runs/error_current.sp``). CAPP is held in turn at 0.5 V and 0.1 V, the design common mode of 0.3 V ± 0.2 V (the largest correction), while CAPN stays free, so the common-mode loop trims until CAPN's own net current is zero. The hold source then carries the difference of the two caps' error currents, and the table gives half of it, the error current I_err of the duty budget (duty error I_err / (2·I_FS)).

.. list-table:: Error current at 105 °C (error_current, schematic)
   :header-rows: 1

   * - corner
     - mode
     - CAPP 0.5 V: CAPN, I_err
     - CAPP 0.1 V: CAPN, I_err
   * - slow (ss, 1.08 V, wcs)
     - 0
     - 0.160 V, 2.18 pA
     - 0.561 V, −3.98 pA
   * - slow
     - 1
     - 0.182 V, 2.77 pA
     - 0.585 V, −9.62 pA
   * - ff_hot_low (ff, 1.08 V, bcs)
     - 0
     - 0.115 V, 5.03 pA
     - 0.114 V, −0.89 pA
   * - ff_hot_low
     - 1
     - 0.156 V, 3.98 pA
     - 0.553 V, −7.57 pA

At slow the mode 0 error current stays within the 4 pA of the budget (3.98 pA at the lower hold), a duty error of about 2 % at I_FS = 100 pA. In mode 1, I_FS is four times larger, so 9.62 pA weighs as 2.4 pA would in mode 0. At ff_hot_low in mode 0 the common-mode loop does not hold the caps: with CAPP at either level CAPN stays near 0.11 V, because the leakage of the sinks at 105 °C with ff devices exceeds the loop's push, and the error current reaches 5.03 pA, beyond the budget. This case is listed in ``signoff/pending`` (crossing_ff_hot_low).

Crossing runs
-------------

``make crossings`` runs the startup, ac, cascade, loop, tone and rssi_m0 benches once at three of the crossings of the specification's ranges that the signoff corners leave out: ff_hot_low (ff, 1.08 V, 105 °C, bcs passives), ss_bcs (ss, 1.08 V, −40 °C, bcs passives) and ff_wcs (ff, 1.32 V, −40 °C, wcs passives). ss at −40 °C and 1.08 V with wcs passives is the signoff corner slow_cold. At ss, 1.32 V, −40 °C (wcs passives) the strip's mode 0 operating point without input offset is found only through ngspice's transient fallback, and at ff, 1.32 V, 105 °C (bcs passives) the caps' common-mode loop loses its gain in mode 0 as at ff_hot_low.

.. list-table:: Crossing runs (schematic)
   :header-rows: 1

   * - row (bench)
     - limit
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - gain_m0 (ac), dB
     - ≥ 70
     - 92.6
     - 99.9
     - 108.0
   * - gain_m1 (ac), dB
     - ≥ 70
     - 88.8
     - 96.2
     - 104.1
   * - hp_corner_m0 (ac), kHz
     - ≤ 20
     - 2.22
     - 5.75
     - 12.80
   * - cascade_bw_m1 (cascade), MHz
     - ≥ 15
     - 52.9
     - 45.2
     - 37.6
   * - loop_stability (loop), deg
     - ≥ 60
     - 88.4
     - 85.9
     - 80.4
   * - function_corners (tone), %
     - ≤ 1
     - 0.0077
     - not judged
     - 0.0030
   * - rssi_m0 (rssi_m0), dB
     - ≤ 1.5
     - 0.39
     - 0.41
     - 0.32
   * - bias_startup (startup), µs
     - ≤ 50
     - 0.98
     - 3.27
     - 2.50

At ss_bcs the tone bench's operating point fell back to ngspice's transient op and left the loop unsettled, so the bench printed its failing figure and function_corners is not judged there. A rerun with gmin steps of two failed the same way. The case is listed in ``signoff/pending`` (crossing_ss_bcs). The RSSI slope at the crossings is 4.37 mV/dB (ff_hot_low), 3.44 mV/dB (ss_bcs) and 3.36 mV/dB (ff_wcs) in mode 0.

Acquisition at slow and fast
----------------------------

``make acquire`` runs the three acquisition benches at slow and fast, the two corners that CI leaves out, on the extracted core (commit b240b27). The acquisition decks have used KLU since commit fece3e2, and ``make acquire`` has not been run with it.

.. list-table:: Acquisition at slow and fast (make acquire, extracted core, other blocks schematic)
   :header-rows: 1

   * - row (bench)
     - limit
     - slow
     - fast
   * - acquire_power (acquire_power), ms
     - ≤ 2
     - not settled, duty 100 % at the end of the 2.4 ms record
     - not settled, duty 100 % at the end of the 2.4 ms record
   * - acquire_mode, mode 0 to 1 (acquire_mode), ms
     - ≤ 2
     - not settled, duty 57.7 % at the end of the 1.2 ms record
     - 0.25
   * - acquire_mode, mode 1 to 0 (acquire_mode), ms
     - ≤ 2
     - not settled, duty 38.7 % at the end of the 1.2 ms record
     - 0.74
   * - acquire_walk (acquire_walk), ms
     - ≤ 2
     - not settled, duty 100 % at the end of the 2.1 ms record
     - not settled, duty 100 % at the end of the 2.1 ms record

Every operating point of these runs converged without ngspice's transient fallback, and no transient stopped. The rows stay in ``signoff/pending`` until the offset loop has its fast path.

First drawing on the extracted core
-----------------------------------

Before the strip's configuration carried the core's layout key, a configuration that added it ran the strip's benches at the four corners on the extracted core, with the drawing and the decks of commit dfa5d5b. That drawing gave the mode 1 rectifier tail units single 12 µm fingers (doc/failures.rst, "Finger widths of the drawn core"). The run stopped during the acquisition benches, and rssi_m0 ran with gmin steps of three. The schematic column gives the range of the whole run of c74a483.
.. list-table:: Strip rows on the first drawing's extracted core (signoff run, extracted core, dfa5d5b)
   :header-rows: 1

   * - row (bench), unit
     - limit
     - typ
     - slow
     - fast
     - slow_cold
     - schematic, four corners
   * - gain_m0 (ac), dB
     - ≥ 70
     - 100.0
     - 93.1
     - 108.0
     - 102.7
     - 91.7 to 106.6
   * - gain_m1 (ac), dB
     - ≥ 70
     - 97.1
     - 91.0
     - 103.5
     - 100.3
     - 89.1 to 101.5
   * - hp_corner_m0 (ac), kHz
     - ≤ 20
     - 5.25
     - 2.06
     - 18.49
     - 5.54
     - 1.74 to 15.54
   * - cascade_bw_m1 (cascade), MHz
     - ≥ 15
     - 30.4
     - 29.2
     - 31.4
     - 25.1
     - 37.4 to 45.5
   * - noise_m1 (noise), nV/√Hz
     - ≤ 8
     - 6.55
     - 7.21
     - 6.06
     - 5.59
     - 5.59 to 7.22
   * - rssi_m0 (rssi_m0), dB
     - ≤ 1.5
     - 0.29
     - 0.29
     - 0.23
     - stopped
     - 0.28 to 0.46
   * - rssi_m1 (rssi_m1), dB
     - ≤ 1.5
     - 2.53
     - 2.20
     - 2.86
     - 3.50
     - 0.41 to 0.51
   * - RSSI slope, mode 1 (rssi_m1), mV/dB
     -
     - 4.80
     - 5.03
     - 4.58
     - 4.56
     - 3.36 to 4.07
   * - function_corners (tone), %
     - ≤ 1
     - 0.0029
     - 0.0017
     - 0.0029
     - 0.0076
     - 0.0026 to 0.0058
   * - loop_stability (loop), deg
     - ≥ 60
     - 85.9
     - 88.2
     - 78.6
     - 85.5
     - 80.4 to 88.5
   * - bias_startup (startup), µs
     - ≤ 50
     - 2.89
     - 3.75
     - 2.23
     - 4.11, 1 µs ramp only
     - 1.85 to 4.11

At typ the 20 duty seeds gave 47.01 to 51.47 % (seed 8 from a transient-fallback operating point), fsk gave 0 symbol errors, and the supply current was 1.008 mA in mode 1 and 0.281 mA in mode 0. Two transients stopped with "timestep too small" at slow_cold: rssi_m0 at 12.3 µs and the 1 ms supply ramp of the startup bench at 527 µs. rssi_m1 missed its limit at every corner, because of the tail fingers, and the mode 0 loop corner at fast moves from 15.5 kHz to 18.5 kHz against its 20 kHz limit. An earlier whole run, with the input pair drawn as halves of four 5 µm fingers, lost tone at fast, two duty seeds, fsk and acquire_mode to the same time-step collapse and ran rssi_m0 and rssi_m1 past their time limits. The core's own row on the extracted core is in doc/layout.rst.

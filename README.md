# Caylog

Caylog is a DC-coupled limiting amplifier with a successive-detection logarithmic RSSI and DC-offset cancellation, for the baseband or low IF of a 902–928 MHz telemetry receiver. It is built in IHP SG13G2 from sg13_lv MOS devices, rppd resistors and cap_cmim capacitors, and is simulated in ngspice from 1.08 V to 1.32 V and from −40 °C to 105 °C. A differencing stage and seven gain cells give about 96 dB of gain. Ten full-wave rectifiers, 12 dB apart, sum their currents into one load, so the RSSI follows the logarithm of the input amplitude. A comparator and a kit inverter give a CMOS bit stream at OUT. The MODE pin cuts every tail current by four and raises every load by four, so the gain holds while the bandwidth and power drop for zero-IF 4-FSK (mode 0).

The offset loop averages cell 7 in a low-gm OTA on 2 × 100 pF of cap_cmim (gm_I about 0.6 nS in mode 0 and four times that in mode 1). The OTA's pair has no tail, so its current grows with the input up to about seven times its quiescent value, and a 1:256 divider of short series-parallel units feeds the caps. A folded output stage copies the caps' difference onto the correction gates of the differencing stage at VREF ± the correction, whatever the caps' common mode, and holds that common mode at about 0.2 V + 4·U_T with a loop of its own. After power-up a charge current, gated by a power-up timer, lifts the caps while their common mode sits below its threshold. The fast path for acquisition (`spice/fastpath.spice`) is not instantiated: its designs broke the strip's operating point or, in the last one, made the acquisition transients too slow to run (`doc/failures.rst`).

## Block diagram

```
 INP/INN --+--> [diffstage] --+--> [cell 1] -> [cell 2] -> ... -> [cell 7] --+--> [comparator] -> inv -> OUT
           |    ^  (12 dB)    |      |            |                   |      |
           |    |             |      |            |                   |      +--> [integrator] --+
           |    +-------------|------|------------|-------------------|------- CORP/CORN -------+
           |                  |      |            |                   |
   [4:1]->[RA] [R0]          [R1]   [R2]         [R3]     ...        [R8]     rectifiers (cells 1..7 and R2..R8: the drawn core)
           +----+-------------+------+------------+-------------------+--> RSUM --> [rssibuf] --> RSSI (2 pF)

 [bias]: constant-gm core with start-up; VBN (tails), VBF (temperature-flat, rectifiers), VREF
 MODE --> sg13g2_inv_1 --> MODEB
```

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | input | differential, DC-coupled, common mode 0.7 V to 0.8 V, 500 Ω source a pin |
| MODE | input | 0 narrow (zero-IF 4-FSK, 80 kHz to 160 kHz), 1 wide (low IF, 15 MHz) |
| OUT | output | CMOS bit stream from an sg13g2_inv_1 |
| RSSI | output | source follower into 2 pF |

Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/caylog.spice` is the top level. The core (cells 1 to 7 with rectifiers R2 to R8) is the one drawn block. `layout/core.py` draws it with klayout.db and the kit's PCells, and `signoff/core.toml` signs it off with DRC, LVS and its extracted netlist (`doc/layout.rst`). Every other block is simulated from its schematic, and so, for now, is the core in the strip's own benches (`signoff/pending`, core_extracted). The benches in `benches/` are plain ngspice decks, and `caylog/` holds the measurement code that turns their waveforms into figures.

## Results

Each corner cell gives two figures. The first comes from the CI run of commit c9dc1f2 (`signoff run signoff/caylog.toml`, every block on its schematic, the core without its estimated wire loads, so these figures leave out the core's wiring). The second comes from the whole run of the strip on the extracted core (`runs/extracted.toml`, drawing and decks of commit dfa5d5b, `doc/recorded_runs.rst`), except for cascade_bw_m1, whose second figure is the core's own row core_bw_m1 from `signoff run signoff/core.toml` in the same CI run. The corners are typ (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, 105 °C), fast (ff, 1.32 V, −40 °C) and slow_cold (ss, 1.08 V, −40 °C). In the CI run every bench ran one plain op, and only the pending acquire_mode run at slow_cold (mode 0 to 1) fell back to ngspice's transient operating point. Every row that is not met at each corner, and the strip's sign-off on the extracted core, stand in `signoff/pending`.

| row | bench | limit | typ | slow | fast | slow_cold | status |
|---|---|---|---|---|---|---|---|
| gain_m0 (dB, 200 kHz) | ac | ≥ 70 | 98.6 / 100.0 | 91.7 / 93.1 | 106.6 / 108.0 | 101.1 / 102.7 | met |
| gain_m1 (dB, 2 MHz) | ac | ≥ 70 | 95.2 / 97.1 | 89.1 / 91.0 | 101.5 / 103.5 | 98.3 / 100.3 | met |
| hp_corner_m0 (kHz) | ac | ≤ 20 | 4.42 / 5.25 | 1.74 / 2.06 | 15.54 / 18.49 | 4.54 / 5.54 | met |
| cascade_bw_m1 (MHz) | cascade | ≥ 15, extracted | 46.8 / 30.4 | 45.6 / 29.2 | 47.2 / 31.4 | 38.9 / 25.1 | met on the extracted core (core_bw_m1, signoff/core.toml) |
| noise_m1 (nV/√Hz, 1 MHz) | noise | ≤ 8 | 6.55 / 6.55 | 7.22 / 7.21 | 6.06 / 6.06 | 5.59 / 5.59 | met |
| rssi_m0 (dB) | rssi_m0 | ≤ 1.5 | 0.45 / 0.29 | 0.41 / 0.29 | 0.29 / 0.23 | 0.35 / stopped | met on the schematic, extracted core stopped at slow_cold |
| rssi_m1 (dB) | rssi_m1 | ≤ 1.5 | 0.46 / 2.53 | 0.41 / 2.20 | 0.51 / 2.86 | 0.49 / 3.50 | met on the schematic, misses on the extracted core |
| RSSI slope, mode 0 (mV/dB) | rssi_m0 |  | 3.74 / 3.70 | 4.06 / 4.02 | 3.46 / 3.42 | 3.33 / stopped | |
| RSSI slope, mode 1 (mV/dB) | rssi_m1 |  | 3.79 / 4.80 | 4.07 / 5.03 | 3.56 / 4.58 | 3.36 / 4.56 | |
| function_corners (% frequency error) | tone | ≤ 1 | 0.0028 / 0.0029 | 0.0028 / 0.0017 | 0.0030 / 0.0029 | 0.0057 / 0.0076 | met |
| loop_stability (deg) | loop | ≥ 60 | 86.6 / 85.9 | 88.5 / 88.2 | 80.4 / 78.6 | 86.3 / 85.5 | met |
| bias_startup (µs) | startup | ≤ 50 | 2.88 / 2.89 | 3.76 / 3.75 | 2.09 / 2.23 | 4.13 / 4.11, 1 µs ramp only | met on the schematic, extracted 1 ms ramp stopped at slow_cold |
| duty (%, 20 seeds at typ) | duty | 45 to 55 | 47.61 to 51.28 / 47.01 to 51.47 | | | | met |
| supply_m1 (mA, typ) | supply | ≤ 5 | 0.965 / 1.008 | | | | met |
| supply_m0 (mA, typ, stretch) | supply | ≤ 1 | 0.280 / 0.281 | | | | met |
| function_typ (symbol errors, typ) | fsk | 0 | 0 / 0 | | | | met |
| acquire_power (ms) | acquire_power | ≤ 2 | – | – | – | – | pending |
| acquire_mode, mode 0 to 1 (ms) | acquire_mode | ≤ 2 | 0.24 | – | 0.26 | no value | pending |
| acquire_mode, mode 1 to 0 (ms) | acquire_mode | ≤ 2 | 0.48 | – | 0.75 | – | pending |
| acquire_walk (ms) | acquire_walk | ≤ 2 | – | – | – | – | pending |
| model_slope, group_delay | model | | | | | | not built |

The acquisition rows ran on the schematic only. "Stopped" marks a transient that ended with "timestep too small", and on the extracted core one duty seed (8) reached its operating point only through the transient fallback. The drawn core's area, wiring and matching are in `doc/layout.rst`.

The acquisition rows are the project's own, on a 1 mV tone at 80 kHz in mode 0, judged on OUT's duty over each period. A dash there means that the duty did not settle within 45 to 55 % in the record. Without a fast path OUT's duty stays at 100 % for the whole record after power-up (2.4 ms) and after the walked correction (2.1 ms), and after a MODE edge it is still 57.7 % and 38.7 % at slow and 0 % at slow_cold (mode 1 to 0) at the end of the 1.2 ms record. At slow_cold from mode 0 to 1 the operating point was not found, so that run gave no value. The crossing corners, the offset range, the error current and the forced common-mode run are in `doc/recorded_runs.rst`.

## Set-up and test

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
python3 -m pip install numpy pytest klayout
make test
```

`make test` runs the unit tests, builds the core's GDS (`make layout`, from `layout/core.py` into `build/gds/core.gds`), then runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make layout-png` renders `doc/core.png` from the GDS. `make sim` runs the tone, fsk and RSSI benches at typ and prints a table of their figures, and `make BENCH` (for example `make duty CORNER=slow`) runs one bench at one corner.

`make recorded` runs the runs kept outside CI, one by one as `make forced_cm`, `make offset_range`, `make error_current` and `make crossings`, on `runs/recorded.toml`, which adds the crossing corners to the strip's configuration. `make extracted` runs the strip's benches on the extracted core (`runs/extracted.toml`). Their results, failures included, are in `doc/recorded_runs.rst`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`, and every design failure met on the way, with its cause and fix, is in `doc/failures.rst`.

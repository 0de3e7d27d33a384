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

The datasheet is `doc/datasheet.rst`. The mode bit is a pin and the strip holds no logic, so there is no logic bench and no OpenROAD flow.

Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/caylog.spice` is the top level. The core (cells 1 to 7 with rectifiers R2 to R8) is the one drawn block. `layout/core.py` draws it with klayout.db and the kit's PCells, `signoff/core.toml` signs it off with DRC, LVS and its extracted netlist, and every bench of the strip simulates that extraction in place of the core's schematic (`doc/layout.rst`). Every other block is simulated from its schematic. The benches in `benches/` are plain ngspice decks, and `caylog/` holds the measurement code that turns their waveforms into figures. `model/caylog.sv` is a real-number SystemVerilog model of the strip with the same pins. Its bench (`python3 -m caylog.model`, the row model_slope) simulates the blocks at the corner of the run, the core extracted, writes the model's parameters, runs the model in Icarus and compares its RSSI slope with a four-level transistor staircase at the same corner. Three planted faults, each a patch applied to a copy of the project, check that the sign-off catches a slip: single-finger rectifier tails (model_slope), crossed correction gates (loop_stability) and a swapped drain in the drawn input pair (LVS, `signoff/core.toml`).

## Results

The figures come from `signoff run signoff/caylog.toml` in CI on a clean clone of commit 68a0ce1, with the core extracted and the other blocks on their schematics. signoff labels these rows "on the schematic", because every block but the core has no layout. The corners are typ (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, 105 °C), fast (ff, 1.32 V, −40 °C) and slow_cold (ss, 1.08 V, −40 °C). Every row that is not met at each corner stands in `signoff/pending`.

| row | bench | limit | typ | slow | fast | slow_cold | status |
|---|---|---|---|---|---|---|---|
| gain_m0 (dB, 200 kHz) | ac | ≥ 70 | 100.0 | 93.1 | 108.0 | 102.7 | met |
| gain_m1 (dB, 2 MHz) | ac | ≥ 70 | 97.1 | 91.0 | 103.5 | 100.3 | met |
| hp_corner_m0 (kHz) | ac | ≤ 20 | 5.25 | 2.06 | 18.48 | 5.54 | met |
| cascade_bw_m1 (MHz) | cascade | ≥ 15 | 30.5 | 29.2 | 31.4 | 25.1 | met |
| noise_m1 (nV/√Hz, 1 MHz) | noise | ≤ 8 | 6.55 | 7.21 | 6.06 | 5.59 | met |
| rssi_m0 (dB) | rssi_m0 | ≤ 1.5 | 0.37 | 0.33 | 0.24 | 0.22 | met |
| rssi_m1 (dB) | rssi_m1 | ≤ 1.5 | 0.30 | 0.26 | 0.38 | 0.32 | met |
| RSSI slope, mode 0 (mV/dB) | rssi_m0 |  | 3.70 | 4.01 | 3.42 | 3.28 | |
| RSSI slope, mode 1 (mV/dB) | rssi_m1 |  | 3.73 | 3.98 | 3.50 | 3.30 | |
| function_corners (% frequency error) | tone | ≤ 1 | 0.0031 | 0.0020 | 0.0024 | 0.0072 | met |
| loop_stability (deg) | loop | ≥ 60 | 85.9 | 88.2 | 78.6 | 85.5 | met |
| bias_startup (µs) | startup | ≤ 50 | 2.89 | 3.75 | 2.21 | 4.19 | met |
| duty (%, 20 seeds at typ) | duty | 45 to 55 | 47.27 to 52.58 | | | | met |
| supply_m1 (mA, typ) | supply | ≤ 5 | 0.970 | | | | met |
| supply_m0 (mA, typ, stretch) | supply | ≤ 1 | 0.282 | | | | met |
| function_typ (symbol errors, typ) | fsk | 0 | 0 | | | | met |
| acquire_power (ms) | acquire_power | ≤ 2 | – | – | – | – | pending |
| acquire_mode, mode 0 to 1 (ms) | acquire_mode | ≤ 2 | 0.24 | – | 0.25 | stopped | pending |
| acquire_mode, mode 1 to 0 (ms) | acquire_mode | ≤ 2 | 0.46 | – | 0.74 | no value | pending |
| acquire_walk (ms) | acquire_walk | ≤ 2 | – | – | – | – | pending |
| model_slope (%, model against transistors) | model | ≤ 5 | 0.67 | 0.64 | 0.65 | 0.85 | met |
| group_delay (ns, model, stretch) | model | ≤ 5 | 2.12 | 2.26 | 2.00 | 2.50 | met |
| RSSI error over 0.3 to 300 mV in 1 dB steps (dB, model) | model |  | 0.32 | 0.21 | 0.35 | 0.42 | |
| model_function (symbol errors of the 4-FSK burst, model) | model | 0 | 0 | 0 | 0 | 0 | met |

Since then the core has gained the substrate ties that the kit's rule LU.b needs (`doc/layout.rst`). On that extraction the rssi_m0 transient at slow_cold stops with "timestep too small", so rssi_m0 gives no value there and stands in `signoff/pending`, and the tone deck runs at trtol 3 (`doc/failures.rst`, "Substrate ties of the drawn core"). The acquisition rows are the project's own, on a 1 mV tone at 80 kHz in mode 0, judged on OUT's duty over each period. CI runs them at typ and slow_cold, and `make acquire` runs them at slow and fast (`doc/recorded_runs.rst`). A dash means that the duty did not settle within 45 to 55 % in the record. Without a fast path OUT's duty stays at 100 % for the whole record after power-up (2.4 ms) and after the walked correction (2.1 ms), and at slow it is still 57.7 % (mode 0 to 1) and 38.7 % (mode 1 to 0) at the end of the 1.2 ms record after a MODE edge. At slow_cold the MODE-edge transient from mode 0 to 1 stops with "timestep too small" at 18.6 µs, and from mode 1 to 0 ngspice's transient op fails, so neither gives a value. The operating point of duty seed 3 converged only through ngspice's transient fallback with KLU, and gave the same duty as with Sparse to 0.01 % (`doc/failures.rst`). In every other run the operating point converged without that fallback. The drawn core's area, wiring and matching are in `doc/layout.rst`, and the crossing corners, the offset range, the error current and the forced common-mode run in `doc/recorded_runs.rst`.

## Set-up and test

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
python3 -m pip install numpy pytest klayout matplotlib
make test
```

`make test` runs the unit tests, builds the core's GDS (`make layout`, from `layout/core.py` into `build/gds/core.gds`), extracts it with `signoff extract`, compares the finger count and width of every drawn device with the schematic (`make fingers`), measures the largest distance from any part of N+Activ in the p-well to a substrate tie against the kit's rule LU.b (`make latchup`), writes the netlist that the strip simulates (`build/extracted/core_sim.spice`), then runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make layout-png` renders `doc/core.png` from the GDS, and `make plots` draws the datasheet's curves (`doc/rssi.png`, `doc/duty.png`, `doc/gain.png`, `doc/group_delay.png`) from the run folders of the last `signoff run` of the strip. `make sim` runs the tone, fsk and RSSI benches at typ and prints a table of their figures, and `make BENCH` (for example `make duty CORNER=slow`) runs one bench at one corner.

`make recorded` runs the runs kept outside CI, one by one as `make forced_cm`, `make offset_range`, `make error_current`, `make crossings` and `make acquire`, on `runs/recorded.toml`, which adds the crossing corners to the strip's configuration (`make acquire` on the strip's own configuration). Their results, failures included, are in `doc/recorded_runs.rst`. The design review's findings and the test or run that covers each are in `doc/design_review.rst`, and every design failure met on the way, with its cause and fix, is in `doc/failures.rst`.

# Caylog

Caylog is a DC-coupled limiting amplifier with a successive-detection logarithmic RSSI and DC-offset cancellation, for the baseband or low IF of a 902–928 MHz telemetry receiver. It is built in IHP SG13G2 from sg13_lv MOS devices, rppd resistors and cap_cmim capacitors, and is simulated in ngspice from 1.08 V to 1.32 V and from −40 °C to 105 °C. A differencing stage and seven gain cells give about 96 dB of gain. Ten full-wave rectifiers, 12 dB apart, sum their currents into one load, so the RSSI follows the logarithm of the input amplitude. A comparator and a kit inverter give a CMOS bit stream at OUT. The MODE pin cuts every tail current by four and raises every load by four, so the gain holds while the bandwidth and power drop for zero-IF 4-FSK (mode 0).

The offset loop averages cell 7 in a low-gm OTA on 2 × 100 pF of cap_cmim (gm_I about 0.6 nS in mode 0 and four times that in mode 1). The OTA's pair has no tail, so its current grows with the input up to about seven times its quiescent value, and a 1:256 divider of short series-parallel units feeds the caps. A folded output stage copies the caps' difference onto the correction gates of the differencing stage at VREF ± the correction, whatever the caps' common mode, and holds that common mode at about 0.2 V + 4·U_T with a loop of its own. After power-up a charge current, gated by a power-up timer, lifts the caps while their common mode sits below its threshold. The fast path for acquisition (`spice/fastpath.spice`) is not instantiated, because it broke the strip's operating point (`doc/failures.rst`).

## Block diagram

```
 INP/INN --+--> [diffstage] --+--> [cell 1] -> [cell 2] -> ... -> [cell 7] --+--> [comparator] -> inv -> OUT
           |    ^  (12 dB)    |      |            |                   |      |
           |    |             |      |            |                   |      +--> [integrator] --+
           |    +-------------|------|------------|-------------------|------- CORP/CORN -------+
           |                  |      |            |                   |
   [4:1]->[RA] [R0]          [R1]   [R2]         [R3]     ...        [R8]     rectifiers (R2..R8 are in the core)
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

Each block is one hand-written SPICE subcircuit in `spice/`, and `spice/caylog.spice` is the top level. The benches in `benches/` are plain ngspice decks, and `caylog/` holds the measurement code that turns their waveforms into figures.

## Results

All figures come from one `signoff run signoff/caylog.toml`, made by `.ci/run` in a clean clone of commit 4a2995a, on the schematic netlist (no block is drawn yet), one run of each bench at each corner (typ: tt, 1.2 V, 27 °C; slow: ss, 1.08 V, 105 °C; fast: ff, 1.32 V, −40 °C; slow_cold: ss, 1.08 V, −40 °C). A dash means that the bench ran but its operating point did not converge, so the row is not judged there (see `doc/failures.rst`). Every row that is not met at each corner stands in `signoff/pending`.

| row | bench | limit | typ | slow | fast | slow_cold | status |
|---|---|---|---|---|---|---|---|
| gain_m0 (dB, 200 kHz) | ac | ≥ 70 | 98.7 | 91.8 | 106.5 | – | pending |
| gain_m1 (dB, 2 MHz) | ac | ≥ 70 | 95.2 | 89.1 | 101.4 | – | pending |
| hp_corner_m0 (kHz) | ac | ≤ 20 | 5.1 | 1.9 | 15.6 | – | pending |
| cascade_bw_m1 (MHz) | cascade | ≥ 15, extracted | 48.5 | 47.6 | 48.7 | – | pending (schematic only) |
| noise_m1 (nV/√Hz, 1 MHz) | noise | ≤ 8 | 6.76 | 7.66 | 5.91 | – | pending |
| rssi_m0 (dB) | rssi_m0 | ≤ 1.5 | 0.46 | 0.42 | 0.31 | – | pending |
| rssi_m1 (dB) | rssi_m1 | ≤ 1.5 | 0.44 | 0.38 | 0.48 | 0.47 | met |
| RSSI slope, mode 0 (mV/dB) | rssi_m0 | | 3.74 | 4.07 | 3.46 | – | |
| RSSI slope, mode 1 (mV/dB) | rssi_m1 | | 3.80 | 4.07 | 3.56 | 3.37 | |
| duty (%, 20 seeds) | duty | 45 to 55 | 48.2 to 51.9 (18 seeds) | | | | pending |
| supply_m1 (mA) | supply | ≤ 5 | – | | | | pending |
| function_typ (symbol errors) | fsk | 0 | 0 | | | | met |
| function_corners (% frequency error) | tone | ≤ 1 | 0.0013 | 0.0010 | 0.0019 | 0.0023 | met |
| loop_stability (deg) | loop | ≥ 60 | – | 81.5 | 49.4 | – | pending |
| bias_startup (µs) | startup | ≤ 50 | 1.04 | 2.02 | 0.52 | 4.21 | met |
| model_slope, group_delay | model | | | | | | not built |

Two of the 20 duty seeds and the mode 1 operating point of the supply bench at typ did not converge. The idle supply current read from that unsettled state is 0.95 mA in mode 1 and 0.28 mA in mode 0 (supply bench, typ, schematic).

## Set-up and test

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
python3 -m pip install numpy pytest
make test
```

`make test` runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make sim` runs the tone, fsk and RSSI benches at typ and prints a table of their figures, and `make BENCH` (for example `make duty CORNER=slow`) runs one bench at one corner.

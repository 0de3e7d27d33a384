# Caylog

Caylog is a DC-coupled limiting amplifier with a successive-detection logarithmic RSSI and DC-offset cancellation, for the baseband or low IF of a 902–928 MHz telemetry receiver. It is built in IHP SG13G2 from sg13_lv MOS devices, rppd resistors and cap_cmim capacitors, and is simulated in ngspice from 1.08 V to 1.32 V and from −40 °C to 105 °C. A differencing stage and seven gain cells give about 96 dB of gain. Ten full-wave rectifiers, 12 dB apart, sum their currents into one load, so the RSSI follows the logarithm of the input amplitude. A low-gm integrator on cap_cmim averages the last cell and drives a correction pair in the differencing stage, which cancels the offset. A comparator and a kit inverter give a CMOS bit stream at OUT. The MODE pin cuts every tail current by four and raises every load by four, so the gain holds while the bandwidth and power drop for zero-IF 4-FSK (mode 0).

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

RESULTS

## Set-up and test

The project needs `signoff`, the sign-off command installed on the build machine, together with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
python3 -m pip install numpy pytest
make test
```

`make test` runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. `make sim` runs the tone, fsk and RSSI benches at typ and prints a table of their figures, and `make BENCH` (for example `make duty CORNER=slow`) runs one bench at one corner.

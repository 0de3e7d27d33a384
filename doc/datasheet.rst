Caylog datasheet
================

Caylog is a DC-coupled limiting amplifier with a successive-detection logarithmic RSSI and DC-offset cancellation, for the baseband or low IF of a 902–928 MHz telemetry receiver. It is built in IHP SG13G2 from sg13_lv MOS devices, rppd resistors and cap_cmim capacitors, and works from 1.08 V to 1.32 V and from −40 °C to 105 °C.

Design
------

A differencing stage with a gain of four and seven identical gain cells of four each give about 96 dB of small-signal gain. Each cell is an rppd-loaded NMOS pair in weak inversion, so its gain is a ratio of resistors and mirror sizes and holds over temperature, and each cell limits at about ±0.35 to ±0.46 V differential. Ten identical full-wave rectifiers read the chain at taps 12 dB apart, from a 4:1 rppd divider on the input (RA) through the input (R0), the differencing stage (R1) and the seven cells (R2 to R8). Their currents above the standing current sum into one rppd load, which a cap_cmim averages, and a long-channel source follower drives the RSSI pin. The RSSI is therefore a piecewise approximation of the logarithm of the input amplitude.

The offset loop averages cell 7 in a low-gm OTA on 2 × 100 pF of cap_cmim and drives a degenerated correction pair in the differencing stage, which cancels the input and internal offsets with a high-pass corner far below the signal band. A level-shifted comparator and an sg13g2_inv_1 give a CMOS bit stream at OUT. A constant-gm bias with a long-channel core sets every tail current, and a temperature-flat current feeds the rectifiers. The MODE pin cuts every tail current by four and raises every load by four, so the gain holds while bandwidth and power drop by four for zero-IF 4-FSK.

The mode bit is a pin and the strip holds no logic, so there is no logic bench and no OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - INP, INN
     - input
     - differential, DC-coupled, common mode 0.7 V to 0.8 V, driven from 500 Ω a pin
   * - MODE
     - input
     - CMOS level, 0 narrow, 1 wide
   * - OUT
     - output
     - CMOS bit stream from an sg13g2_inv_1, rated for one sg13g2_inv_1 and 10 fF
   * - RSSI
     - output
     - source follower, rated for 2 pF

Modes
-----

.. list-table::
   :header-rows: 1

   * - MODE
     - use
     - signal band
     - supply current (typ)
   * - 0
     - zero-IF 4-FSK at 160 kb/s
     - 80 kHz to 160 kHz
     - 0.282 mA
   * - 1
     - wideband low IF
     - up to 30 MHz (cascade)
     - 0.970 mA

Electrical characteristics
--------------------------

Every figure comes from ``signoff run signoff/caylog.toml`` in CI on a clean clone of commit 68a0ce1, with the core extracted from its drawing and every other block on its schematic, unless marked. Min and max are the least and greatest over the four corners, typ (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, 105 °C, wcs passives), fast (ff, 1.32 V, −40 °C, bcs passives) and slow_cold (ss, 1.08 V, −40 °C, wcs passives). Figures marked model come from the real-number model with its parameters taken at the same corner.

Since that run the core has gained the substrate ties that the kit's rule LU.b needs (doc/layout.rst). On that extraction the rssi_m0 transient at slow_cold stops with "timestep too small" and gives no value, so rssi_m0 stands in ``signoff/pending`` (doc/failures.rst, "Substrate ties of the drawn core").

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - min
     - typ
     - max
     - limit
     - bench
   * - gain to cell 7, mode 0
     - 200 kHz
     - 93.1 dB
     - 100.0 dB
     - 108.0 dB
     - ≥ 70 dB
     - ac
   * - gain to cell 7, mode 1
     - 2 MHz
     - 91.0 dB
     - 97.1 dB
     - 103.5 dB
     - ≥ 70 dB
     - ac
   * - high-pass corner, mode 0
     - offset loop closed
     - 2.06 kHz
     - 5.25 kHz
     - 18.48 kHz
     - ≤ 20 kHz
     - ac
   * - cascade bandwidth, mode 1
     - cells 1 to 7 in place
     - 25.1 MHz
     - 30.5 MHz
     - 31.4 MHz
     - ≥ 15 MHz
     - cascade
   * - input noise, mode 1
     - 1 MHz, source noise excluded
     - 5.59 nV/√Hz
     - 6.55 nV/√Hz
     - 7.21 nV/√Hz
     - ≤ 8 nV/√Hz
     - noise
   * - RSSI error, mode 0
     - 0.3 to 300 mV, 160 kHz
     - 0.22 dB
     - 0.37 dB
     - 0.37 dB
     - ≤ 1.5 dB
     - rssi_m0
   * - RSSI error, mode 1
     - 0.3 to 300 mV, 5 MHz
     - 0.26 dB
     - 0.30 dB
     - 0.38 dB
     - ≤ 1.5 dB
     - rssi_m1
   * - RSSI slope, mode 0
     - best-fit line
     - 3.28 mV/dB
     - 3.70 mV/dB
     - 4.01 mV/dB
     -
     - rssi_m0
   * - RSSI slope, mode 1
     - best-fit line
     - 3.30 mV/dB
     - 3.73 mV/dB
     - 3.98 mV/dB
     -
     - rssi_m1
   * - OUT frequency error
     - 1 mV tone, 15 mV offset, both modes
     - 0.0020 %
     - 0.0031 %
     - 0.0072 %
     - ≤ 1 %
     - tone
   * - OUT duty cycle, mode 0
     - 1 mV at 80 kHz, 20 mismatch seeds at typ
     - 47.27 %
     -
     - 52.58 %
     - 45 % to 55 %
     - duty
   * - symbol errors, 4-FSK
     - two strips in quadrature, 24 symbols, typ
     -
     - 0
     -
     - 0
     - fsk
   * - offset-loop phase margin
     - worse mode
     - 78.6°
     - 85.9°
     - 88.2°
     - ≥ 60°
     - loop
   * - bias start-up
     - worse of 1 µs and 1 ms ramps
     - 2.21 µs
     - 2.89 µs
     - 4.19 µs
     - ≤ 50 µs
     - startup
   * - supply current, mode 1
     - idle, typ
     -
     - 0.970 mA
     -
     - ≤ 5 mA
     - supply
   * - supply current, mode 0
     - idle, typ
     -
     - 0.282 mA
     -
     - ≤ 1 mA (stretch)
     - supply
   * - RSSI slope, model against transistors
     - four levels at 500 kHz, mode 1
     - 0.64 %
     - 0.67 %
     - 0.85 %
     - ≤ 5 %
     - model
   * - group delay variation, model
     - 0.3 to 300 mV at 5 MHz, mode 1
     - 2.00 ns
     - 2.12 ns
     - 2.50 ns
     - ≤ 5 ns (stretch)
     - model
   * - RSSI error, model
     - 0.3 to 300 mV in 1 dB steps at 5 MHz, mode 1
     - 0.21 dB
     - 0.32 dB
     - 0.42 dB
     -
     - model

RSSI law
--------

.. image:: rssi.png

The RSSI rises about 3.3 to 4.0 mV for each dB of input amplitude, from about 0.3 mV to 300 mV peak differential, in both modes. Its largest deviation from the best-fit line over the 13 levels of the staircase (5 dB apart) is 0.22 to 0.38 dB, untrimmed. The law's ripple comes from the rectifiers' 12 dB spacing, and the model shows at most 0.42 dB over the same range in 1 dB steps (model).

Gain and noise
--------------

.. image:: gain.png

The small-signal gain from the pins to cell 7 is 91 to 108 dB over the corners. In mode 1 the cascade of cells 1 to 7 has 25.1 to 31.4 MHz of bandwidth, extracted with its wiring (``doc/layout.rst``). The input-referred noise in mode 1 at 1 MHz is 5.59 to 7.21 nV/√Hz, from ``.noise`` with the source resistors noiseless.

Offset loop
-----------

The tone bench runs the strip with 15 mV of input offset at every corner, and the recorded offset-range run gives the range that the loop cancels at slow_cold (``doc/recorded_runs.rst``, schematic core). The loop's high-pass corner in mode 0 is 2.06 to 18.48 kHz and about three times higher in mode 1 (16.9 kHz at typ), and its phase margin is 78.6° to 88.2°. With a signal present the loop settles where the OTA's average output is zero, so OUT's duty follows the loop's error current. Over 20 mismatch seeds at typ the duty for a 1 mV tone at 80 kHz lies within 47.27 % to 52.58 %, the worse of the measured duty and the duty implied by the caps' drift.

.. image:: duty.png

Acquisition
-----------

The offset loop has no fast path yet, so it acquires at the OTA's slew of about 1 mV/ms a cap. After a MODE edge OUT's duty settles within 45 % to 55 % in 0.24 ms (mode 0 to 1) and 0.46 ms (mode 1 to 0) at typ, but after power-up and after a strong tone that walked the correction OUT stays at one level for the whole 2.4 ms and 2.1 ms records. These rows stand in ``signoff/pending`` with their figures.

Supply current
--------------

The idle supply current at typ is 0.970 mA in mode 1 and 0.282 mA in mode 0, taken from a transient.

Model
-----

``model/caylog.sv`` is a real-number SystemVerilog model with the pins of the strip (INP, INN and RSSI as reals, MODE and OUT as logic). The differencing stage and each cell are a limiting gain followed by one pole, ten rectifiers map their tap voltages through the measured rectifier laws (at the input common mode for RA and R0, at the cells' for R1 to R8) into the RSSI load with its averaging pole, the offset loop is an integrator whose closed-loop corner is the measured one, and the comparator follows cell 7 after its measured delay. ``python3 -m caylog.model``, the model bench, takes every parameter from block simulations at the corner of the run. The table gives them at typ (model bench in the same CI run, extracted core).

.. list-table::
   :header-rows: 1

   * - parameter
     - mode 0
     - mode 1
     - from
   * - differencing-stage gain, pole, limit
     - 4.36, 93.7 MHz, 0.40 V
     - 4.17, 320 MHz, 0.46 V
     - ac of the strip, dc of the stage loaded by a cell
   * - cell gain, pole, limit
     - 4.20, 26.5 MHz, 0.41 V
     - 4.03, 94.7 MHz, 0.46 V
     - ac of the strip (cascade), dc of a cell loaded by a cell
   * - loop corner
     - 5.23 kHz
     - 16.9 kHz
     - ac of the strip
   * - comparator delay
     - 2.20 ns
     - 0.96 ns
     - transient of the comparator and inverter
   * - RSSI load pole
     - 51.7 kHz
     - 204 kHz
     - ac of the load with ten idle rectifiers

The model runs an 80 dB sweep in 1 dB steps at 5 MHz in mode 1, a four-level staircase at 500 kHz against the transistors' at the same corner (0.3, 3, 30 and 300 mV), and the 4-FSK burst of the fsk bench, which it decodes with no symbol error at every corner (model, row model_function).

.. image:: group_delay.png

The delay from the input's zero crossing to OUT's edge falls as the input rises, because more of the cells limit and pass an edge in place of a sine. Over 0.3 mV to 300 mV it varies by 2.00 to 2.50 ns over the corners (model).

Layout
------

.. image:: core.png
   :width: 100%

The core (cells 1 to 7 with rectifiers R2 to R8) is drawn by ``layout/core.py``. It measures 209.9 µm by 140.5 µm (29,486 µm², core.area_um2 of ``signoff run signoff/core.toml`` in the same CI run) and carries 2,535 fF of extracted wiring capacitance (``doc/layout.rst``). The floorplan and matching are in ``doc/layout.rst``. Every other block is a schematic.

Conditions of the curves
------------------------

.. list-table::
   :header-rows: 1

   * - curve
     - conditions
   * - rssi.png
     - rssi_m1 (5 MHz, mode 1) and rssi_m0 (160 kHz, mode 0) staircases of 13 levels from 0.3 mV to 300 mV peak differential in 5 dB steps, from a 1 kΩ differential source at 0.75 V, RSSI into 2 pF, averaged over whole tone periods after settling, four corners, extracted core
   * - duty.png
     - OUT's duty over the averaging window of each level of the rssi_m0 staircase, OUT loaded by an sg13g2_inv_1 and 10 fF, four corners, extracted core
   * - gain.png
     - ac bench, gain from the pins to cell 7 with the offset loop closed, both modes, four corners, extracted core
   * - group_delay.png
     - model, 5 MHz in mode 1, 81 levels in 1 dB steps from 30 µV, delay of OUT's edges after the input's zero crossings averaged over three periods, parameters from each corner's block simulations

The curves are drawn by ``python3 -m caylog.plots`` (``make plots``) from the run folders of that CI run, and the PNGs say in their metadata that they are generated.

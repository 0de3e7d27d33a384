Core layout
===========

The core (cells 1 to 7 with rectifiers R2 to R8, ``spice/core.spice``) is the one drawn block. ``layout/core.py`` draws it with klayout.db and the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, ptap1 and ntap1), and ``make layout`` writes ``build/gds/core.gds``, which is built in CI and never committed. ``make layout-png`` renders ``doc/core.png`` from that GDS. Every other block is simulated from its schematic.

.. image:: core.png
   :width: 100%

Floorplan
---------

The core is seven identical columns at a 29.1 µm pitch, in signal order from left to right, so every cell sees the same neighbours and the same wiring. A column holds one gain cell above the rectifier that reads its output. Each row of devices has a channel of Metal2 tracks of its own, above it or, for a mirrored row, below it. A Metal1 riser goes from every source, drain, gate contact and tap straight into that channel, and Metal3 verticals join the tracks of one net across rows. The rows from top to bottom are:

.. list-table::
   :header-rows: 1

   * - row
     - devices
     - channel
   * - mode switches
     - the two PMOS bypass switches in four halves, in one n-well with its tap
     - VDD, MODEB, LOADP, LOADN
   * - loads
     - the four rppd loads as halves joined at their lower heads, tops in one line
     - VDD, LOADP, LOADN, OUTP, OUTN
   * - input pair
     - the pair in four halves, each one 20 µm finger
     - OUTP, OUTN, TAIL, INP, INN, VSS
   * - tail
     - the four tail units in eight halves, the two mode switches
     - TAIL, VSS, VBN, VBNSW, MODE, MODEB
   * - rectifier quad
     - the two unbalanced pairs in two mirrored rows of unit fingers
     - BIG, SMALL, TAILA, TAILB, the cell outputs, VSS
   * - rectifier tails
     - the upper and the lower devices of the four tail stacks in two rows (the 12 µm units as one finger each), the mode switches
     - the stack nodes, VBF, VBFS, VSS, MODE, MODEB
   * - mirrors
     - the four PMOS mirror devices, in one n-well with its tap
     - VDD, BIG, SMALL, RSUM

VDD, VSS, VBN, VBF, MODE, MODEB and RSUM run as straps through all seven columns and meet on Metal3 spines at the left edge of the core, where they are labelled. A cell's outputs run on into the next column, where a jog of two Metal3 verticals takes them down to its input tracks. Cell 1 has the same jog, with a stub where a previous cell's outputs would arrive, and INP and INN are labelled at its end. Cell 7's outputs end at the right edge as OUTP and OUTN. Every port is labelled in the schematic's order, on Metal3 for the spines and on Metal2 for the signal ports.

Matching
--------

.. list-table::
   :header-rows: 1

   * - structure
     - arrangement
   * - input pair
     - ABBA of halves that are one 20 µm finger each, with a 20 µm dummy finger at each end, tied to VSS
   * - loads
     - each 72 µm load as two 36 µm halves and each 27 µm part as two 13.5 µm halves, in ABBA, one dummy at each end whose heads are joined over its body, tied to VDD
   * - mode switches
     - ABBA of 4 µm halves, one dummy at each end, tied to VDD
   * - tail units
     - eight halves in one row under the pair, the two halves of the always-on unit in the middle with three halves of the switched units either side, and a dummy at each end
   * - rectifier pairs
     - the eight big and the two small unit fingers of both pairs in two mirrored rows, M1 M4 M2 M4 M1 over M4 M1 M3 M1 M4, so that each device's centroid lies on the quad's centre line, with dummies at the row ends

All devices of a kind face the same way. The two sides of every cell output are one free track apart in each channel and two Metal3 slots apart, which cut their coupling from 22 fF in the first cut of the script to 5.7 fF a cell (doc/failures.rst).

Figures
-------

The figures below come from ``signoff run signoff/core.toml`` on commit dfa5d5b, in CI (DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction with capacitance only).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - area (core.area_um2)
     - 34522 µm², 209.9 µm by 164.5 µm
   * - wiring capacitance (core.wiring_fF)
     - 2794 fF
   * - wiring on one cell output, c3p, from build/extracted/core.spice
     - 50.1 fF, of which 5.7 fF to c3n
   * - wiring on cell 7's outputs (OUTP, OUTN)
     - 34.2 fF, 32.2 fF
   * - DRC errors
     - 0
   * - devices in the extracted netlist
     - 497, of which 140 are shorted dummies

The core's own row, core_bw_m1, runs the strip's cascade bench (benches/cascade.sp) on the extracted core: the cells are driven by the differencing stage and loaded by the integrator, the comparator and the rectifiers, as in the strip. It gives 31.4 MHz at fast, 30.4 MHz at typ, 29.2 MHz at slow and 25.1 MHz at slow_cold, against at least 15 MHz. The schematic, with its estimated wire loads, gave 37.4 to 45.5 MHz (cascade, c74a483).

The layout fault (``tests/faults/swapped_pair_drain.patch``) puts the drain of one half of the INN device on OUTN, and LVS fails on it.

The schematic keeps its own finger counts (the pair as 8 fingers a device, the 12 µm rectifier tail units as 3, the 32 µm mirror device as 4) and their junction areas, which LVS does not compare, so the schematic's drain areas of the pair are smaller than the drawn single fingers'. Only the extracted netlist carries the drawn ones. The strip's own benches still simulate the core's schematic, without any wire load, because on the extracted core rssi_m1 misses its limit and some transients stop with a collapsed time step (doc/failures.rst, doc/recorded_runs.rst).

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
     - the upper and the lower devices of the four tail stacks in two rows, every device from 4 µm fingers (the 12 µm units as three), the mode switches
     - the stack nodes, VBF, VBFS, VSS, MODE, MODEB
   * - mirrors
     - the four PMOS mirror devices from 8 µm fingers (the 32 µm device as four), in one n-well with its tap
     - VDD, BIG, SMALL, RSUM

VDD, VSS, VBN, VBF, MODE, MODEB and RSUM run as straps through all seven columns and meet on Metal3 spines at the left edge of the core, where they are labelled. A cell's outputs run on into the next column, where a jog of two Metal3 verticals takes them down to its input tracks. Cell 1 has the same jog, with a stub where a previous cell's outputs would arrive, and INP and INN are labelled at its end. Cell 7's outputs end at the right edge as OUTP and OUTN. Every port is labelled in the schematic's order, on Metal3 for the spines and on Metal2 for the signal ports.

Every row of n devices ends at its right in a ptap1 as tall as its devices, and one ptap1 runs down the core's left edge, 2.2 µm left of the first column and more than 1 µm from the n-wells, beside every row of n devices, with a via to each of their VSS tracks. A column's leftmost devices lie beside the previous column's right-end ties, and the first column's beside the edge tie, so no part of N+Activ lies farther than 14.16 µm from a substrate tie (the middle of the lower rectifier-tail row; ``make latchup``, CI run of 25d1382), against 20 µm in the kit's rule LU.b. The kit's DRC deck tests LU.b by interaction, so a finger passes there when one end of it reaches a tie, whatever the distance of its other end. ``make latchup`` (``caylog/latchup.py``) measures every part of N+Activ in the p-well on the GDS, in CI.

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

The figures below come from ``signoff run signoff/core.toml`` and ``make latchup`` in CI on a clean clone of commit 25d1382 (DRC with the kit's KLayout deck, LVS by Magic and netgen, extraction with capacitance only).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - area (core.area_um2)
     - 29486 µm², 209.9 µm by 140.5 µm
   * - wiring capacitance (core.wiring_fF)
     - 2537 fF
   * - wiring on one cell output, c3p, from build/extracted/core.spice
     - 50.1 fF, of which 5.7 fF to c3n
   * - wiring on cell 7's outputs (OUTP, OUTN)
     - 34.2 fF, 32.2 fF
   * - DRC errors
     - 0
   * - largest distance from any part of N+Activ in the p-well to a substrate tie (``make latchup``)
     - 14.16 µm, against 20 µm in the kit's rule LU.b
   * - devices in the extracted netlist
     - 567 (483 transistor fingers and 84 resistor segments), of which 140 are shorted dummies

The core's own row, core_bw_m1, runs the strip's cascade bench (benches/cascade.sp) on the extracted core: the cells are driven by the differencing stage and loaded by the integrator, the comparator and the rectifiers, as in the strip. It gives 31.4 MHz at fast, 30.5 MHz at typ, 29.2 MHz at slow and 25.1 MHz at slow_cold, against at least 15 MHz. The strip's row cascade_bw_m1 gives the same figures on the netlist without dummies. The schematic, with its estimated wire loads, gave 37.4 to 45.5 MHz (cascade, c74a483).

The layout fault (``tests/faults/swapped_pair_drain.patch``) puts the drain of one half of the INN device on OUTN, and LVS fails on it.

The schematic of the core states the drawn finger count and width of every device and the drawn junction areas, because LVS merges parallel fingers and compares only their total width, while the kit's model gives a wide finger more current than the same width in narrow ones (doc/failures.rst, "Finger widths of the drawn core"). ``make fingers`` checks it: ``caylog/fingers.py`` groups the transistors of the extracted netlist and of the flattened schematic by model, length, gate and channel nets, and compares the finger count and each finger width of every group. In CI on commit 25d1382 it reports 182 groups and 371 fingers in agreement.

Netlist of the strip
--------------------

Every bench of the strip simulates the core's extraction (``signoff/caylog.toml``, key ``extracted``) without its dummies. ``caylog/dummies.py`` writes ``build/extracted/core_sim.spice`` from Magic's ``build/extracted/core.spice`` and leaves out the 112 dummy transistors, each with all four terminals on VSS or on VDD, and the 28 dummy resistors, each with both heads on VDD and its body on VSS. LVS drops them too. None of them carries current, and a dummy resistor only loads VDD, which every bench drives from a source. Every wiring capacitor of the extraction stays, including those of the 84 resistor-body nets that Magic makes for the coupling of each rppd body (419 fF in all, 308 fF of it to VSS). No device touches these nets, and signoff ties each to ground through 1e15 Ω.

With the dummies in the netlist, whole runs of the strip lost operating points to ngspice's transient op (ac at slow_cold and at slow, loop and rssi_m0 at slow, one duty seed) and stopped the tone and rssi_m0 transients at slow_cold with "timestep too small". Without them, every row of the whole run held at the four corners, except that the ac bench at slow still fell back in mode 0, so it now sets a nodeset of the integrator's caps (doc/failures.rst). ``signoff/core.toml`` signs the core off on Magic's whole netlist, dummies included.

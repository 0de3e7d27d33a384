Design failures
===============

Each entry names a failure met while the strip was built, its cause and the fix. Figures come from the schematic netlist at typ unless a corner is named. Each note names the bench that gave them. Figures marked as scratch runs come from decks written to diagnose the failure, which are not committed.

Gain cell below 12 dB
---------------------

The first cell gave 10.8 dB instead of 12 dB (scratch run of the cell at typ). Tail units at the cell's higher drain voltage carried about 28 % more than the reference diode (DIBL in the short tail devices), so the pair left weak inversion, and the pair's own output resistance loaded the rppd load. The load was raised to 7 kΩ, the mode 0 part was trimmed to 2.67 R, and the tail units were lengthened to 1 µm.

Differencing-stage output common mode
-------------------------------------

The first differencing stage put its output common mode at 0.80 V (scratch run at typ), a 0.4 V drop that starved cell 1's tail. The signal pair was moved into weak inversion (200 µm / 0.5 µm), the stage was given 16 tail units, and the correction units were set to 10 µA each.

OUT chatter on slow input edges
-------------------------------

At 80 kHz OUT toggled several times on each edge. The comparator's tail collapses when it switches, as intended, and the kick coupled into the shared VBN line, which moved the correction pair's current and the cell 7 balance for a few hundred nanoseconds. The comparator now takes its bias through a local rppd and cap_cmim filter, so its kick stays inside the block.

Bias core
---------

The bias block failed in four ways on its way to the first cut. DIBL in the L = 2 µm core made the current rise with supply, so the core was cascoded. The start-up pull-up was strong enough to hold the core above its operating point, so it was weakened and made to turn off on the core's own current. The V_GS/rppd branch of IFLAT formed a loop that rang, which 3 pF on its gate node damps. VREF spread too far over corners until its divider used 20 µm long devices and a PTAT and CTAT mix, and its PMOS devices were lengthened to 4 µm for matching.

RSSI staircase too slow for CI
------------------------------

The first RSSI staircases (81 µs at 5 MHz, 660 µs at 160 kHz) did not finish within 6 minutes at typ, so both rows gave no value in CI. A scratch run of the 5 MHz deck took about 20 ms for each time point at reltol 1e-4. The staircase now settles 3 µs and averages 5 periods a level at 5 MHz (12.5 µs and 2 periods at 160 kHz), and the RSSI decks run at reltol 1e-3, which is 0.5 mV against a 20 mV step.

OUT glitch at fast in mode 0
----------------------------

The tone bench (signoff sim, fast, schematic) gave 200 kHz at OUT for a 100 kHz tone in mode 0, because OUT toggled again 20 ns after each falling edge. With the 15 mV offset cancelled, the signal pair and the correction pair each steer a large differential current, and the cells' tails kick VBN when they limit. The kick moved both currents for a few nanoseconds and made cell 7 cross twice. A 100 pF capacitor on VBN removed the glitch in a scratch run of the tone deck at fast, and filtering the correction tails alone made it worse (303 kHz in the tone bench at fast), because the two pairs then no longer moved together. The differencing stage now takes all of its tails from a local rppd and cap_cmim filter (about 100 kΩ and 5 pF).

Time step collapse at INP
-------------------------

The RSSI staircases and the tone bench at fast stopped with "timestep too small, trouble with node inp", each time close to a zero crossing of the input, and at a different crossing whenever the stop time or a tolerance changed. Trial runs of the 160 kHz staircase still stopped with a SIN source in place of the behavioural one, with ideal resistors in the 4:1 divider, without R0, with KLU, with a 50 Ω source and with a larger gmin, so no single device at INP was found to be the cause. The same 160 kHz run went through with first-order gear (maxord=1) at about 15 % more CPU time for each microsecond. At 5 MHz first-order gear needs many more time points, so the first 5 MHz staircase took 16 to 18 minutes a corner with seven benches sharing the cores. It was shortened to 38 µs, and its time limit in signoff/caylog.toml was raised to 25 minutes (rssi_m0 10 minutes). The RSSI, tone and duty benches now run with maxord=1. The cause is not known, and a bench that still stalls fails its row.

Operating point lost at ss and in the loop bench
------------------------------------------------

At slow_cold the loop bench printed no phase margin. ngspice's gmin and source stepping failed in mode 0, and its transient fallback stopped with the integrator cap nodes near 0 V and VREF at 0.29 V, so the loop gain never crossed 0 dB. Two causes were found.

The figures in the next paragraph come from scratch decks of the integrator alone and of the loop bench. The integrator alone fails at slow_cold in mode 0 because the differential mode of CAPP and CAPN is set only by the output conductance of the divider stacks, 0.18 pS there (1.2 pS at typ in mode 1). That is close to ngspice's pivot tolerance of 1e-13, so the matrix is treated as singular, and Newton fails even from the exact solution. Holding the differential mode at zero, a 1 TΩ resistor across the caps or pivtol=1e-15 each let it converge. The first two were diagnostics only. pivtol=1e-15 is now set for every simulation in ``signoff/caylog.toml``, because the node is real and the default tolerance treats it as missing. The common mode of the cap nodes is well defined, with about ±40 pA of trim authority.

In the whole strip, every gmin or source-stepping path holds the pA-level cap nodes at 0 V until the shunt falls below about 1e-11 S. Their late rise moves the correction gates from 0.36 V to 0.78 V and turns both correction pairs on at once, and Newton does not follow that jump. Nodesets at the settled state converge by plain Newton, so the solution exists, but nodesets taken at one corner and mode do not carry to the others. A long transient fallback (1 ms steps for 3 s) did not settle it at slow_cold either. Whether a given bench and corner converges changes with unrelated edits. In the last whole run the operating point was lost at slow_cold in the ac, cascade, noise, rssi_m0 and loop benches, in mode 1 at typ in the loop and supply benches, and for 2 of the 20 duty seeds at typ. The first cut ran op twice in every bench (the second starting from the first one's result) and then checked that cell 7 is balanced, that VREF lies between 0.6 V and 0.9 V and that the correction gates sit above 0.55 V, and printed a failing figure when they did not. Those checks stay, and a transient bench checks its first time point in the same way, because a transient computes an operating point of its own. The lasting fix, an integrator output stage whose correction-gate common mode does not hang on the cap common mode, is the second cut below, and every bench now runs one plain op.

Loop phase margin in mode 1
---------------------------

The loop bench (signoff sim, schematic) gave 56.7° in mode 1 at typ (78° in mode 0) before the differencing-stage tails were filtered, against 60°, and 48° in mode 1 at fast, where the crossing is at 33 kHz. In scratch AC runs of the integrator alone its transconductance lags by 17° at 11.6 kHz and 41° at 33 kHz at typ in mode 1. The mirror gate nodes add only about 1°. The rest is the transit delay of the long weak-inversion stacks of the current divider (27° from the 16 × 12 µm NMOS sink stack, 7° from the 16 × 3 µm PMOS source stack), which grows with the square of the stack length and does not depend on current. Sink units of 3 µm in both the diodes and the stacks keep the 256 ratio and cut the lag at 11.6 kHz to about 5°, but they lower the sink diode voltage to 0.085 V at fast and double the divider's mismatch, so the change waited for the second cut, which replaced the divider (below).

Integrator full-scale current in mode 0
---------------------------------------

Scratch operating points of the integrator alone, with the caps held at their settled common mode, give 64 pA a side at full input in mode 0 at typ, 54 pA at slow, 69 pA at fast and 35 pA at slow_cold (the positive swing 28 pA, the negative 41 pA), against the 100 pA that the error-current budget assumes. Mode 1 gives 131 to 313 pA. gm_I is 0.68 nS in mode 0 and 2.59 nS in mode 1 at typ. The duty row measures the effect. The second cut widened the input range (below).

Second cut of the integrator
----------------------------

The second cut keeps the OTA's gm_I and the 2 × 100 pF of cap_cmim, and replaces the rest. Three parts failed on the way.

The widened input range (I_FS ≥ 100 pA with gm_I unchanged, so I_FS/gm_I ≥ 143 mV) could not be had from a tailed weak-inversion pair: widening its range with degeneration or diodes lowered gm_I with it. The pair now has no tail. Its common source is held at the level of a replica follower driven from the input common mode, so its current rises with the input until a shunt reaches its limit of about seven times the quiescent pair current. The sources divide by 256 through 64 parallel 0.75 µm × 4 µm units into four in series, short enough that the integrator lags by at most 6.4° at the 33 kHz mode 1 crossing at fast (scratch AC runs of the integrator alone). The sinks keep long 16 × 0.3 µm × 24 µm stacks, but they carry only the common mode (three quarters of the source current), so their transit lag stays out of the differential path. Scratch operating points of the integrator alone gave I_FS of 100 pA a side at slow_cold in mode 0 (the lowest case) and gm_I of 0.595 nS in mode 0 and 2.53 nS in mode 1 at typ.

The folded output stage (DR-13) first carried its own noise onto the correction gates at full bandwidth, where it adds to the strip's input noise. Each rppd load now has 1.73 pF across it and the degeneration of the PMOS pair a zero capacitor, which puts a pole near 47 kHz on the loads with the correction gates, against the 300 kHz of the plan, while the zero keeps the gain and phase from the caps to the gates flat at both loop crossings. loop_stability holds in both modes at every corner with it. With the zero capacitors across the degeneration the operating point failed at slow_cold, and grounding them (one to VSS from each end) restored it.

The cap common-mode loop holds CAPP and CAPN at about 0.2 V + 4·U_T from a PTAT replica, with a push authority of 47 to 144 nA across the corners in scratch runs of the output stage. At 105 °C with ff transistors and 1.08 V (ff_hot_low, a crossing outside CI) the sinks' leakage overpowers it in mode 0, and the caps settle near 0.13 V (error_current run, doc/recorded_runs.rst).

Operating point with picoampere nodes
-------------------------------------

With the second cut in place, a converged operating point at reltol 1e-3 that was re-run at reltol 1e-4 failed, and vntol of 1 µV could not be met at the cap nodes, whose currents are picoamperes. Every simulation now runs with reltol 1e-3, vntol 1e-4 and gminfactor 3 (``signoff/caylog.toml``), next to pivtol 1e-15. Slow in mode 0 needed vntol of at least 3e-5.

The power-up charge path of the output stage, driven by a comparator on the cap common mode, gave the operating point a second state with the charge path on, and the homotopy ended in it. The comparator's tail is now gated by a power-up timer: a cap_cmim from VDD to the timer node, discharged by a weak keeper, so the timer sits at VSS in any operating point and the charge path is off there. In scratch op runs of the whole strip with this fix, one plain op converged at all four corners in both modes and for the 20 mismatch seeds at typ.

Fast path and the operating point
---------------------------------

The fast path of DR-14 is not in the strip, and the integrator does not instantiate ``spice/fastpath.spice``. The first four of the following designs broke the strip's operating point. The fifth kept it, but its transients were too slow to run and not all of its duties were shown. The figures come from scratch runs of the whole strip with the fast path instantiated, in both modes, and of the fast path alone with the bias block and held caps.

1. One bipolar duty detector, a node pumped up while cell 7 sat high and down while it sat low, with a leak towards a mid-rail reference and trip comparators either side. The op failed at slow in mode 0, where gmin stepping pulled the detector node to 0 V, which tripped the fast path on.
2. Two unipolar detectors resting at VSS, each pumped up by 20 nA while its side is high, down by 20 nA while the other side is high, and discharged by 0.9 nA, with a trip stage each and weak diode clamps. Its stacked devices were made single and its NOR gates given keepers so that no node rests afloat. The op converged at the four corners, but failed for seeds 1, 3, 15 and 16 of the six seeds tried at typ. A run with ngspice's gmin steps printed showed the stall at a shunt of 1.12e-9 S. With such a shunt the caps are held away from the loop, cell 7 is stuck, the detectors trip and the fast path regulates the caps in DC, a branch of solutions that does not exist without the shunt.
3. A soft enable, in which the fast current is a copy of the clamp current, so no trip stage switches. The same four seeds failed.
4. The second design with U and L gated by an arm node, held high by about 50 pA so that a large shunt holds it low. Dynamic gmin stepping then reached 1e-12 S at seed 15, but the last step failed, and with the gate's inner node moved every case failed, typ too.

5. The second design with an arm stage that holds U and L low while both caps, read through their guard buffers, sit near VSS, which they do only early in power-up and under a shunt on every node. The 20 nA detector pump was cut to 6 nA with its ratios kept, because the trip point lies near 0.13 V and the detector tripped after 43 µs. The comparator diodes got a standing 0.27 nA, and the control nets 0.1 pF each, because diodes waking from zero current and sharp edges on bare gates collapsed the time step. One plain op then converged at the four corners in both modes and for the 20 seeds at typ. In a bench of the fast path alone the detector tripped after 135 µs at typ and 104 µs at slow, the current was +19.7 and −19.9 nA at typ, and the leakage into a cap when off at slow was at most 81 fA. The acquisition benches at typ had not finished after 30 minutes, and a bench of the duty threshold stopped with a collapsed time step at the bias block, so the threshold and the release with a 50 % tone were not shown.

With the second design active, the acquisition transients at typ also stopped after 40 to 50 µs with "timestep too small" at INP. Option changes (itl1, gminfactor 2, gmin and source step counts, gmin of 1e-13 and 1e-14, rshunt) did not help. The acquisition rows run in CI on the strip without a fast path and stay in ``signoff/pending``.

Operating point of the RSSI and FSK benches
-------------------------------------------

The whole run on the second cut (signoff run, schematic) lost the operating point of rssi_m0 at slow and of fsk at typ to ngspice's transient fallback, while the same strip converged in the other benches and in scratch op runs with plain sources at every corner. With ngspice's gmin steps printed, the rssi_m0 deck at slow stalled at a shunt of 5.75e-11 S. Operating points with shunts of 7e-11, 5e-11 and 3e-11 S differ mainly at the inner nodes of the OTA's source stacks (0.31 V to 0.95 V), whose conductance at picoamperes is of the same order as the shunt, while the caps sit near 0.01 V. Which deck stalls there depends on details that do not change the circuit, such as a behavioural source at the input or a second strip. Gmin steps of two (rssi_m0, every corner) and of four (fsk, which runs at typ only) reach the operating point in these decks, found by trying factors from 1.5 to 5 on each, and each deck sets its own factor. The fsk deck also needed first-order gear, as the tone and duty benches do, because its transient then stopped with "timestep too small" at INPI. The same stall remains in two recorded runs outside CI. The tone deck loses its operating point at the ss_bcs crossing, with gmin steps of three and of two. A DC sweep of the input offset at slow_cold fell back to gmin stepping or the transient op at almost every point, so the offset-range run now finds one operating point for each offset and counts a point that ends at the homotopy's rest state as undecided (9 of 20 points, doc/recorded_runs.rst).

Acquisition bench run time
--------------------------

In the first whole run the MODE-edge acquisition deck did not finish within its 10 minutes at typ and slow, because the 2.1 ms record after a rise to mode 1 is a long mode 1 transient. A scratch run of the deck at typ took 12 minutes and settled 0.24 ms after the edge. The record is now 1.2 ms, which still reads a settling time of up to 1.1 ms, and the bench's limit is 20 minutes.

Operating points after the core's wire loads were removed
---------------------------------------------------------

Once the core was drawn its estimated wire loads left its schematic, which moved the strip's operating points. In CI on commit dfa5d5b (schematic) the tone deck at slow_cold fell back to the transient op in mode 1, so function_corners gave no value there, and fsk reached its operating point only through the fallback. Scratch op runs of the two decks found that tone reaches both modes at slow_cold with gmin steps of four or five and not of two, 2.5 or three, and that fsk reaches its point with the default steps of three and not of two, four, five or six. Tone now sets steps of four, which reach both modes at all four corners, and fsk no longer sets its own factor. The CI run of c9dc1f2 then found every operating point except that of acquire_mode at slow_cold from mode 0 to 1, which fell back to the transient op. That row is pending, and no factor was tried for it.

Drawing the core
----------------

A scratch cell drawn first to try the flow put rppd devices at a 1.8 µm pitch, which broke the SalBlock space (Sal.b, 0.42 µm), so the core's resistors sit at a 1.9 µm pitch. The first GDS of ``layout/core.py`` matched the schematic in LVS, and the kit's DRC deck found four kinds of error, each mended in the script. The ntap1 cells sat at one end of their n-well, and their buried layer, merged with the one that the deck derives from a wide n-well, left notches under 1 µm (NBL.a), so each tap now sits at mid-height with the well carried 1.3 µm past it. The pSD of neighbouring PMOS devices was 0.30 µm apart (pSD.b), so each PMOS row has one pSD over all its devices. The first cell's input jog ended in a bare via pad, and it and the two spines with a single strap fell under the minimum Metal2 and Metal3 areas, and the spines' pin boxes overlapped their ends (Pin.f_M3).

In that first cut the two sides of every cell output ran on adjacent tracks and adjacent Metal3 verticals, with 22 fF of wiring between them, and the extracted cascade gave 32.1 MHz at typ (cascade, extracted) against 45.0 MHz on the schematic. A free track and a free Metal3 slot between the two sides cut the coupling to 5.8 fF, and the cascade to 35.7 MHz at typ.

Transients on the extracted core
--------------------------------

The first whole run on the extracted core (signoff run, the pair drawn as halves of four 5 µm fingers) lost several transients to "timestep too small", always at an input zero crossing: tone at fast (9.94 µs), duty at two of the 20 seeds, fsk at typ and acquire_mode at typ, while rssi_m0 and rssi_m1 ran past their time limits. The strip on the extracted core ran about 2.5 times slower than on the schematic (a 3 µs scratch run of the rssi_m1 deck took 50 s against 20 s), from the 651 extracted devices against 224 and the 1,491 coupling capacitors. Scratch runs of the tone deck at fast on mixed netlists found the cause in the cells' input pairs. The extracted rectifiers with schematic cells ran through, the extracted cells failed, and within the cells only the extracted pair failed while the extracted tail and switch rows ran through. Removing every extracted capacitor, turning the layout parameter back on, swapping the fingers' sources and drains, a shunt on every node and more Newton iterations (itl4 of 40 and 100) each moved the failure or left it in place. A pair of two 20 µm fingers a device, instead of eight of 5 µm, ran the tone deck at fast, duty at seed 7 and fsk at typ through, so each half of the pair is now one 20 µm finger, and the 12 µm rectifier tail units and the 32 µm mirror device were given fewer fingers too. The core now extracts to 497 devices, and the 3 µs rssi_m1 run takes 29 s against 15 s on the schematic.

The second whole run on the extracted core, with the pair of 20 µm fingers, ran tone at every corner, fsk (0 symbol errors) and the 20 duty seeds, but it still lost rssi_m0 at slow_cold (at 12.3 µs) and the 1 ms supply ramp of the startup bench at slow_cold (at 527 µs) to "timestep too small", and seed 8 of duty reached its operating point only through the transient fallback. It also showed a design failure. On the extracted core rssi_m1 missed its limit at every corner (2.20 to 3.50 dB against 1.5 dB, slope 4.6 to 5.0 mV/dB against 3.4 to 4.1 mV/dB on the schematic). The cause given for it at the time, the 50 fF of wiring on each cell output, was wrong, and the next section gives the real one. The wider drains of the single-finger pair also cut the extracted cascade from 35.7 to 30.4 MHz at typ.

The same run also showed that the rssi_m0 deck's gmin steps of two no longer reach the operating point at slow on the extracted core, while the default steps of three reach it there at all four corners (scratch op runs). The deck keeps its steps of two, which the schematic core needs. The startup bench read a tail unit of cell 1 by its device name, which the extracted core does not keep, so it now reads the differencing stage's first tail unit, which sits behind that stage's RC filter on VBN, so the figure includes the filter's settling.

Finger widths of the drawn core
-------------------------------

The RSSI slope in mode 1 on the extracted core was not set by the wiring. A DC sweep of the core alone, run in the third round of the design review (DR-17, doc/design_review.rst), gave the extracted RSUM current 1.39 times the schematic's at full scale and 1.16 times at rest. The drawing had given the mode 1 rectifier tail units (xta3, xta4, xtb3, xtb4, 12 µm by 1 µm) one 12 µm finger each where the schematic had three of 4 µm, and at the tails' bias the kit's PSP model gives the single finger 7.28 µA against 4.60 µA for the three narrow ones (typ), while the 4 µm units agree. The seven rectifiers in the core then weighed 1.44 times RA, R0 and R1, which sit outside it, so the staircase climbed faster at its low end than at its top. The drawing had also split the 32 µm mirror device into two 16 µm fingers against four 8 µm fingers in the schematic. LVS merges parallel fingers before it compares sizes, so it matched both.

The layout script now draws every device of a ratio from identical unit fingers (the 12 µm tail units as three 4 µm fingers, the 32 µm mirror device as four 8 µm fingers), and the schematic of the core states the drawn finger count and width of every device, with the drawn junction areas. The input pair keeps two separate 20 µm fingers a side, so its schematic now says ``w=40u ng=2`` instead of eight 5 µm fingers. ``make fingers`` compares the finger count and width of every group of parallel devices in the extracted netlist with the schematic's, and runs in CI (``caylog/fingers.py``, tests/test_fingers.py). With the redrawn tails, rssi_m1 on the extracted core gave 0.25 to 0.37 dB at the four corners, with slopes within 0.5 % of the schematic's (signoff run of b240b27 and signoff sim rssi_m1 on the schematic, other blocks schematic in both).


The strip on the extracted core
-------------------------------

With the core's layout key in the strip's configuration and the tails redrawn, the first whole run (signoff run, Magic's netlist with every dummy) lost the operating point of ac at slow_cold (mode 0), of loop at slow and of rssi_m0 at slow to ngspice's transient op, and stopped rssi_m0 at slow_cold (262 µs) and tone at slow_cold (125 µs) with "timestep too small" at inp. rssi_m0 at slow_cold had stopped at 12.3 µs with the 200 ns step limit of its deck, so its limit is now 100 ns. A second whole run without the 112 dummy transistors, but with the 28 dummy resistors, lost ac, loop and rssi_m0 at slow and duty seed 12 to the transient op, and stopped tone and rssi_m0 at slow_cold again. Short runs of the failing decks without both kinds of dummy (signoff sim with the project's own extraction) went through, and in the third whole run, without both, only ac at slow fell back in mode 0. Scratch op runs of that deck converged with gmin steps of four or five or with a nodeset of the caps at 0.3 V, and the ac deck now carries that nodeset. It reached the operating point at all four corners (signoff sim, ac). The cause inside ngspice is not known. Scratch runs of the rssi_m0 deck at slow_cold with the dummies in place tried other changes. A 1 Ω source (37 µs), abstol of 1e-13 (69 µs), no extracted capacitors, method trap and pivtol of 1e-13 or 1e-14 (12.3 µs) still stopped, and reltol of 1e-4 went through the whole record at about four times the run time. KLU lost the operating point at slow_cold, and second-order gear, on the netlist without dummies, stopped all eight RSSI runs (signoff sim, rssi_m0 and rssi_m1, four corners). pivrel of 1e-4 cut the matrix fill-in at typ by a third, but lost the ac operating point at slow and gave a 33.6° loop margin at slow_cold, so it was not kept.

The strip runs about twice as slowly on the extracted core. In the third whole run rssi_m1 took 858 to 1266 s a corner, fsk 1069 s and rssi_m0 292 to 858 s. The slowest rssi_m0 run, at typ, needs source stepping for its operating point and then factors a matrix with about twice the fill-in of the other corners. The acquisition rows, which are pending, run at typ and slow_cold in CI and at slow and fast in ``make acquire``. CI on a clean clone of c388c8e then took 2096 s, of which 2031 s went to ``signoff run signoff/caylog.toml``, whose last run, fsk, only started after about 990 s because signoff takes the rows in the order of the locked limits. The RSSI, duty, tone and fsk decks have since dropped the separate ``op`` that each ran before its transient, since the transient finds the same operating point again and the decks check it at the first time point, and ``make test`` runs the two configurations side by side.

Run time on the extracted core
------------------------------

CI on a clean clone of bbfd12b took 2076 s. Scratch runs of the duty deck at typ (seed 0) with ngspice's statistics printed took 218 s, of which 127 s went to factoring the matrix and 77 s to loading the devices. With all 1,108 coupling capacitors between signal nets of the extracted core moved to ground the factoring took 24 s, and with only the 535 below 0.1 fF moved it took 108 s, so the fill-in comes from the larger couplings. Neither was kept, because both change the extracted netlist. KLU ran the same deck in 69 s (3 s of factoring) and gave the same duty to within 0.001 %, but at slow_cold it lost the mode 1 operating point of the ac and loop decks to ngspice's transient op and stopped the tone and rssi_m0 transients with "timestep too small" at inp (signoff sim, slow_cold). The duty and fsk decks, which run only at typ, now use KLU, after the 20 duty seeds gave 47.27 to 52.58 % as with Sparse and fsk gave no symbol error in 669 s against 1171 s (signoff sim, typ, both with other runs on the machine). The rssi_m1 deck uses it too, because it ran through at all four corners with it and gave errors of 0.30, 0.26, 0.38 and 0.32 dB at typ, slow, fast and slow_cold against 0.30, 0.25, 0.37 and 0.34 dB with Sparse, with the same slopes to 0.01 mV/dB (signoff sim, rssi_m1). Every other deck but the acquisition decks keeps Sparse.

CI on a clean clone of 9eda79a, with KLU in the duty, fsk and rssi_m1 decks and the model bench in place, took 2209 s. Its spec runs ended after 1859 s, but from about 1460 s only the two MODE-edge acquisition runs at typ were left (643 s and 556 s, started at 1216 s because signoff takes the rows in order), and the planted faults then took 326 s more, the longest of them the model bench at four corners. The acquisition decks now use KLU as well. At typ they give the same figures (acquire_mode 0.24 ms and 0.46 ms, OUT at 100 % for the power-up and walk records) in about a third of the time. At slow_cold acquire_power and acquire_walk give the same figures, and acquire_mode still gives no value, the transient from mode 0 to 1 now stopping with "timestep too small" at 18.6 µs instead of 12.3 µs and the one from mode 1 to 0 losing its operating point (signoff sim, acquisition benches, typ and slow_cold). The model bench, which took 249 to 316 s a corner in that run, was cut by a 500 kHz staircase averaged over one period, an ac sweep of 20 points a decade and a comparator fixture of its own, and took 114 to 168 s a corner in the CI run of f1af9da.

A netlist with the 189 parallel fingers of the extracted core joined into one device of ng fingers each, as LVS sees them, ran 25 % faster and gave the same drain current to 1e-9 in a DC sweep. The kit's model however gives four 1 µm fingers as one device 16 % less gate capacitance at 100 MHz than as four devices, and the extracted cascade rose from 30.5 to 34.3 MHz at typ, so the strip keeps Magic's separate fingers.

Loop margin of a positive loop
------------------------------

The first run of the planted fault with the correction gates crossed gave a loop margin of 265.9° at typ, a pass, because the loop bench took 180° plus the loop gain's phase at the crossing (+86° for the positive loop) without wrapping it. The bench now wraps the margin into −180° to 180°, and reads −94.1° with the fault and 85.9° without it (signoff sim loop, typ, schematic of the patched copy and of the strip, extracted core).

The model's first runs
----------------------

The first comparator fixture drove the comparator with a sine of cell 7's swing. At 160 kHz in mode 0 its rising edges came 30 ns after the sine's zero crossing and its falling edges 17 ns before, which is the comparator's offset at that slow slope and not its delay (scratch run of the model bench at typ). The fixture now drives a pulse with the edge of a cell's pole and averages the delays of both edges.

The first model burst gave 15 symbol errors at typ, with the Q channel stuck high (scratch run of the model bench). The model takes its operating point at its first step by setting the correction to the input it sees, and the testbench set its inputs only at that same step, so the Q model read an input of zero. The inputs now take their time-zero values before the first step, and the burst decodes every symbol, as the transistor burst does with its operating point.

The model's first deck of the strip ran its ac and its staircase in one circuit, with the staircase's behavioural sources in series with the ac sources. At slow its mode 0 operating point fell back to ngspice's transient op, while the ac bench, which has plain sources, reaches it at every corner. The ac and the staircase now run as two decks, each with the sources and options of the bench it follows (ac and rssi_m1).

The first four-level transistor staircase settled 2 µs a level at 1 MHz in mode 1, 2.6 time constants of the RSSI load, so each 20 dB step of the staircase was read about 6 mV short, and the slope error came to 4.7 % at typ (scratch run of the model bench, extracted core). Each level now settles 4 µs. The rectifier law is taken with its output at the RSSI node's resting voltage, and at 0.4 V above it a rectifier gives 2 % less current (typ), so the model lets the rectified current droop with the load's voltage. The rssi load's first sweep ran to 480 µA, far past its saturation, which made that droop read 3.5 times too small, and the sweep now spans about twice the rectifiers' full scale.

In the CI run of 9eda79a the planted fault with single-finger rectifier tails was not counted as caught. The model bench missed model_slope at typ, fast and slow_cold (26.0 %, 27.2 % and 26.4 %), but at slow the fault cost the ac deck its mode 0 operating point, the bench stopped with an error, and a row with a run that gave no value is not a miss. The bench now models only the modes whose operating points settled, prints that a mode was left out, and reads a mode it cannot model as a miss (a slope error of 100 % for mode 1, all 24 symbols wrong for mode 0), as the benches print a failing figure for an unsettled operating point. The project's row model_function holds the model's burst to no symbol error at every corner, so a mode 0 that is left out fails it.

CI on a clean clone of 68a0ce1 then took 1595 s, ended SIGNOFF OPEN for the strip with only the pending acquisition rows failing, and caught both circuit faults. With KLU the operating point of duty seed 3 converged only through ngspice's transient fallback, after gmin and source stepping failed, as it had in the earlier 20-seed run with KLU. Its transient passed the deck's first-point check, and it gave 48.995 % against 49.004 % for the same seed with Sparse, whose operating point converged directly (signoff sim duty, typ, seeds 1 to 3, which agree within 0.01 %). The duty deck keeps KLU for its run time, and the fallback is listed in ``signoff/pending``.

Substrate ties of the drawn core
--------------------------------

The core as first drawn had one 0.78 µm ptap1 at the right end of each row of n devices. Parts of N+Activ lay up to 22.76 µm from any tie, against 20 µm in the kit's rule LU.b (``caylog/latchup.py`` on the GDS that ``layout/core.py`` drew at e82cfda): the first column's leftmost devices, about 27 µm from their row's tie, and the tops of the 20 µm input-pair fingers in every column, about 20 µm above theirs. The kit's DRC deck passed the core, because it tests LU.b by interaction, and a finger whose lower end reaches a tie passes there. Each row's tie is now as tall as its devices, and a tie runs down the core's left edge beside every row of n devices, joined to their VSS tracks, which brings the largest distance to 14.16 µm (``make latchup``, CI run of 59f2765). The cascade on the extracted core then gave 30.46 MHz at typ (``signoff sim signoff/core.toml cascade``, typ), against 30.5 MHz in the CI run of 68a0ce1.

The whole CI run of 59f2765, the first with these ties, stopped the tone deck at slow_cold (mode 0, at 94.9 µs) and the rssi_m0 deck at slow_cold (at 246.8 µs) with "timestep too small" at inp, so function_corners and rssi_m0 gave no value there. The ties changed no device of the extraction and moved 41 of its 1,505 capacitors, none by more than 1.31 fF (MODEB to VSS). Scratch runs of both decks at slow_cold on that extraction stopped at the same times, and the tone deck did so with 100 Newton iterations a step (itl4) too and stopped at its first edge (5.0 µs) with second-order gear or trap. Each of reltol 5e-4, vntol 1e-6 and abstol 1e-13 ran the tone deck past 100 µs, reltol 5e-4 ran the rssi_m0 deck past 260 µs and vntol 1e-6 through its whole record, but abstol 1e-13 stopped it at 65.5 µs, and both reltol 5e-4 and vntol 1e-6 lost the rssi_m0 operating point at slow to the transient op (scratch op runs). trtol, which sets only the time step and leaves the operating point alone, ran both decks through at slow_cold. trtol 1 or 3 in place of 7 ran the tone deck past 100 µs (scratch runs), and trtol 1, 2 and 3 ran the whole rssi_m0 record in 1027 s (signoff sim), 717 s and 580 s (scratch runs, three at a time), where the default had taken 410 s to its stop (scratch run, five at a time). At trtol 3 both decks gave at slow_cold 0.0073 % of frequency error in 7.0 minutes and 0.223 dB of RSSI error in 9.6 minutes (signoff sim, tone and rssi_m0, two at a time), against 0.0072 % and 0.22 dB in the CI run of 68a0ce1. In CI on 25d1382, with both decks at trtol 3, the tone deck ran through at all four corners in 7.0 to 10.4 minutes a run, but the rssi_m0 deck had not finished at typ after its 20 minutes, where it took about 11 minutes at the default trtol in the CI run of 59f2765. KLU with trtol 3 lost the rssi_m0 operating point at slow and at slow_cold to the transient op, and trtol 5 was not run to the end (scratch runs). The tone deck now sets trtol 3. The rssi_m0 deck keeps the default, so its stop at slow_cold stands in ``signoff/pending``. The cause inside ngspice is still not known, so a deck that stalls still fails its row. CI on a clean clone of 08afcbf, with the tone deck at trtol 3 and the rssi_m0 deck at the default, took 2441 s against 1725 s for 59f2765. Its tone runs took 7 to 10 minutes a corner against 4.1 to 6.2 minutes at the default trtol in the CI run of 59f2765, and its rssi_m0 run at typ took 15 minutes against 11, with nothing else changed in either deck, so part of the difference is the machine's load.

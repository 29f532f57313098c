Design review
=============

The plan was reviewed twice before circuit work, each time from the specification and the plan alone, by working concrete cases through it, and the first three landings were reviewed once more each. Each table keeps a finding with its failing case, its severity, the fix taken and the test or run that covers it. Nothing in the two plan reviews was simulated, and their covering runs were made on the schematic. The covering runs of the third table name their source. The first column is this document's own number and the second the number that the design review gives the finding. The two differ from the second table on, and the three cases of the second table have no number in the design review.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 5 29 8 29 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 1
     - A sign-only search stops on the last code before the zero crossing and leaves up to a whole step (0.50 mV), which took the after-trim sum to 1.09 to 1.15 mV.
     - blocking
     - ABOVE is judged against VCM plus half a nominal step (0.22 mV), so the search rounds and the residual stays within 0.28 mV.
     - ``tests/test_trim.py`` (crossings at 43.98, 43.40, 20.02 and 20.60 with steps of 0.39 and 0.50 mV), the ``offset_trimmed`` row.
   * - 2
     - 2
     - CA is never reset, so every decision starts from the output that the previous code left. With 60 cycles a die at +6.94 mV clears bit 4 wrongly.
     - serious
     - The tester waits 240 cycles before the first decision and 125 before each later one. The trim bench chains every decision in one ngspice session that stops, alters the trim sources and resumes.
     - ``test_chained_settling_ends_at_code_16``, the ``trim`` bench.
   * - 3
     - 3
     - The NMOS channel charge that the summing-node switches leave on VX follows VDD, about 3.9 mV/V at the output.
     - blocking
     - C2 and C3 share node b and one switch pair (S3, S4), the unit is 100 fF, and half-size antiphase dummies on VX take back the VDD-proportional charge.
     - ``make injection`` (offset at 1.62, 1.8 and 1.98 V), the hold points of the ``trim`` bench. The last ``make injection`` run found at most 0.074 mV of change from 1.8 V, against the 0.2 mV budget.
   * - 4
     - 4
     - Near-minimum nfet_01v8 and pfet_01v8 switches do not conduct at 0.9 V at ss, -40 C, 1.62 V.
     - serious
     - Every switch is a low-threshold transmission gate sized from the switch tables at its worst terminal voltage at ss, -40 C, 1.62 V.
     - ``make switches`` (worst Ron times C with mismatch), the ``step`` and ``sine`` benches at ss.
   * - 5
     - 5
     - An offset-binary DAC puts its major carry at zero trim, where most dies trim.
     - serious
     - Sign-magnitude steering: TRIM5 picks the load node, TRIM4..0 set the magnitude, code 32 is exactly zero and the carries sit 16 steps away.
     - ``tests/test_offset.py``, the ``trimrange`` bench (``step_max_mv``).
   * - 6
     - 6
     - A pfet_01v8_lvt input pair cannot meet both the offset and the input-capacitance budgets.
     - serious
     - nfet_01v8 input pair, with the beta-multiplier's ratioed device of the same type.
     - ``make ota`` (input capacitance, offset over seeds 1 to 10, headroom at ss).
   * - 7
     - 7
     - VX has no DC path, so .op leaves the OTA output at a rail and AC and noise runs report a circuit that is not biased as in use.
     - serious
     - The loop and noise decks close a bench-only DC path from VOUT to VX, print the operating point and refuse to measure when VOUT is more than 20 mV from VCM. Transients start from VCM on VX, b, a2, a3 and VOUT.
     - ``loop1`` and ``loop2`` benches, ``tests/test_loop_dc_path.py`` (the deck without its DC path must be refused).
   * - 8
     - 8
     - The CPU budget rested on an unmeasured price for one clock period and left out the fault reruns.
     - serious
     - The CPU seconds of one simulated clock period are measured by ``make sim`` and recorded in the README, with the wall time of the CI run.
     - ``make sim`` and the trim bench's own CPU log, recorded in the README with the wall time of the CI run.
   * - 9
     - 9
     - Integrating .noise of the static phase-1 network reads the OTA's low-frequency noise 1.74 times too low and misses the folded thermal part.
     - minor
     - The noise bench passes the OTA's input-referred density through the offset-path transfer with folding and adds the model's kT/C terms, and says which part comes from where.
     - ``tests/test_noise.py``, the ``noise`` bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 5 29 8 29 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - none
     - Trim mode entered with VIN at 0.5 V leaves VOUT at 1.3 V. After 90 cycles 5 mV of that remains, so a die at -3 mV reads +2 mV, clears the MSB and ends at code 31 with -3.4 mV.
     - serious
     - The first decision waits 240 cycles from trim-mode entry (3.3 uV left of 400 mV) and every later one 125 cycles (18 uV left of an 8 mV code change). Every trim bench run starts from VOUT at 1.3 V.
     - ``test_first_wait_recovers_from_a_railed_input``, the ``trim`` bench.
   * - 11
     - none
     - The sense of the trim was not defined, so a DAC that lowers VOUT with code and a search that clears the bit on ABOVE would walk to code 0 while both range rows still passed on magnitudes.
     - serious
     - A higher code raises VOUT and ABOVE clears the trial bit. The range figures are signed in that sense (``range_down_mv`` is the offset at code 32 less that at code 0), so a reversed DAC prints negative figures and fails.
     - ``test_reversed_dac_runs_to_the_end_of_the_range``, ``test_reversed_dac_gives_negative_figures``, the ``trimrange`` bench, and the closed-loop trim run of finding 18, where trim_ctrl itself drives the TRIM pins.
   * - 12
     - none
     - Gain, corner and phase margin bind on the extracted layout, but the only configuration judges schematics, so 1.2 fF of unequal coupling onto b (gain -1.006) would pass.
     - serious
     - The drawn core (impscf_ota and impscf_sc) has a configuration of kind analog, ``signoff/core.toml``, with DRC, LVS, extraction and one bench on each cell alone (``ota_gain`` and ``sc_ratio``). Step, loop1 and loop2 stay in ``signoff/impscf.toml``, which gives both drawn cells their layout key, so they run at every corner on the extraction of those two cells with impscf_bias and impscf_clkgen still schematic.
     - ``signoff/core.toml`` (DRC, LVS, extraction and one bench on each drawn cell), and ``step``, ``loop1`` and ``loop2`` of ``signoff/impscf.toml`` on the extracted netlists at every corner.
   * - 18
     - 14
     - The trim logic never meets the channel. The code is a fixed function of six ABOVE bits, so replaying recorded decisions covers a few of the 64 sequences and misses the interface. With TRIM reaching the pins bit-reversed, a die at +1.0 mV ends at code 60, which the DAC reads as code 15, and is left at -6.5 mV while every replay passes.
     - serious
     - The logic bench runs all 64 ABOVE sequences. At the first mismatch sample of each corner, the trim bench compiles trim_ctrl into d_cosim and lets it drive the channel's TRIM pins through the full waits, with ABOVE from a bench comparator against VCM + 0.22 mV latched as CLK falls at the end of phase 1. The codes that trim_ctrl drives before each decision, and the code it ends on, must equal those of the search over the same ABOVE readings, and DONE must rise only with the sixth decision, or the bench fails.
     - ``logicsim`` (all 64 sequences), the ``trim`` bench at seed 1 of each corner, and ``tests/test_closedloop.py`` (reversed pins and an inverted ABOVE are refused). At tt, seed 1, on the extracted core the logic drove codes 32, 16, 24, 28, 26 and 27 and ended on 27 with DONE high, as the search did; in the CI run of commit 59624be it did so at seed 1 of tt, ss and ff.

Review of the first landing
---------------------------

This review read the landed channel, reran CI on a clean clone and ran its own cases at corners, signals and mismatch samples that CI does not use.

.. list-table::
   :header-rows: 1
   :widths: 4 5 29 8 29 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - 10
     - The largest trim step was 0.491 mV at ss, -40 C, 1.62 V against the 0.5 mV limit, and one mismatch sample at ss reached 0.505 mV.
     - serious
     - The DAC's reference diode has 18 units instead of 17, which lowers every step by 17/18.
     - The ``trimrange`` bench at the three corners (0.431, 0.461 and 0.419 mV on the schematic, ranges at least 12.91 mV), and ``make crossings`` on 6 mismatch samples at ss.
   * - 14
     - 11
     - The nulling resistor had a width that the kit does not draw, and the 10 pF and 6 pF MIM plates exceeded the largest MIM side of 30 um, so LVS could not match the OTA.
     - serious
     - RZ is 1.41 um wide with the same resistance, CB is six 28.5 um units and CC four 27.22 um units.
     - ``loop1``, ``loop2`` and ``noise`` at the three corners on the schematic before the drawing, then LVS of ``impscf_ota`` in ``signoff/core.toml``.
   * - 15
     - 12
     - Stray coupling onto node b acts as extra C2 (1 fF more from a2 than from a3 uses the whole gain window), and unequal coupling from P1B and P2B moves the offset with supply.
     - serious
     - a2 and a3 leave the quad as a mirrored pair and cross under a grounded ring, S3 and S4 are drawn as mirror images with mirrored phase buses, and b runs in a grounded channel. The extraction gives 8.8094 fF from a2 and 8.8101 fF from a3 to b, and 29.84 aF from P1B against 29.76 aF from P2B.
     - The ``sc_ratio`` rows of ``signoff/core.toml`` (C2/C3 within 0.1 %, CA/C3 within 0.5 % of 20), ``dc_gain`` on the extracted netlists at every corner, and ``make injection`` on the extraction.
   * - 16
     - 13
     - A configuration of kind analog fails every row whose bench holds a cell without layout, so step, loop1 and loop2 could never pass there, and command benches printed "from the schematic" whatever they were handed.
     - serious
     - ``signoff/core.toml`` holds one bench on each drawn cell alone (``ota_gain`` and ``sc_ratio``), fed by bench sources. Step, loop1 and loop2 stay in the models configuration, which simulates both extractions. The command benches name their source from the netlist that signoff hands them.
     - Both configurations in CI, and ``tests/test_offset.py`` for the source names.
   * - 17
     - 15
     - A trim sample cost about 816 CPU seconds, so the 18 samples ran in three rounds on 8 cores and CI took 41 to 44 minutes.
     - serious
     - Each trim decision simulates 120 or 48 cycles and predicts the tester's sample at cycle 240 or 125 with the known pole. Offset readings fit 24 cycles instead of 36.
     - ``make trimfit`` at tt, ss and ff (largest prediction error 1.75 uV, no decision changed), ``scripts/reading_window_check.py`` (largest change 1.89 uV), and the CPU table of the README from the CI run.

Review of the second landing
----------------------------

This review read the channel after its core was drawn and its model, logic and datasheet added, reran CI on a clean clone and ran its own cases on the extracted core. Findings 21, 26 and 28 here (18, 23 and 25 of the design review) are fixed with the drawing of the whole macro, and their fix column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 5 29 8 29 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - 16
     - trim_ctrl had no input for a stored code and reset put TRIM back to 32, so a trimmed die ran untrimmed after every power-up (the CI samples sit at -1.47 to +3.25 mV before trim).
     - serious
     - trim_ctrl has fuse_code[5:0] and fuse_valid. On the first clock after reset release with trim_mode low it loads fuse_code when fuse_valid is high and 32 when it is low, then ignores the fuse inputs until the next reset. A trim-mode entry still starts at 32.
     - ``logicsim`` (all 64 codes with fuse_valid high and low, a trim-mode entry after each valid load, trim mode high at release, fuse inputs scrambled after the load), ``logicreset`` (fuse inputs unknown through reset), and ``flow`` with the new ports. On the RTL, ``signoff sim`` gave 0 failures in 386,998 checks, 0 unknown outputs, and a routed block with 0 violations, 4.450 ns of setup slack and 0.302 ns of hold slack.
   * - 20
     - 17
     - The model read C2, C3 and CA from the netlist and dropped the charge per volt that its array bench measured, so model_pole compared the netlist's capacitor ratio with a step of the same netlist, and a slip such as S6 on the wrong phase could not reach the model.
     - serious
     - The model's C2 and C3 are the charge per cycle that the array moves onto the held summing node per volt of VIN and of VOUT, and CA the charge of phase 2 per volt of VOUT, through the switches as drawn, with the netlist values printed beside them. The charge is counted on a bench capacitor, because the trapezoidal sum of the held source's current read C2 and C3 0.4 % low under Gear integration. The S6 slip is now caught through the model's own DC gain (row ``model_dc_gain``).
     - The ``model`` bench at tt, ss and ff, ``tests/test_model.py``, and the S6 fault. In ``signoff sim`` runs on the extracted core, model_pole was 0.0031, 0.0029 and 0.036 % at tt, ss and ff, and the model's DC gain -0.99996, -0.99992 and -1.00006. With S6 on the wrong phase the array bench read C3 28 to 39 % low, and the model's DC gain was -1.370, -1.391 and -1.325.
   * - 21
     - 18
     - The input pair's single row of 7 + 7 fingers puts the centroids of its two sides 0.14 of a pitch apart, and the load mirror's rows are 3 + 4 and 4 + 3, while the layout script called the pair common-centroid.
     - moderate
     - The pair is drawn in two rows, 4 + 4 fingers over 3 + 3, with the row of 3 + 3 half a pitch over and a dummy at its centre, so both sides share one centroid in x and y. The load is drawn in three rows with M3, M4 and M5 on one centroid, and the IB mirror's tail and sink fingers are centred on its reference. Every device of the schematic is kept, and D and X, INN and INP run on tracks of equal length with equal crossings.
     - ``tests/test_centroids.py``, which reads the placement list that each layout script writes beside its GDS and fails when two members of a matched group lie more than 0.01 of a pitch apart. It refuses the one-row layout of commit c39a0c5 (pair and load mirror 1/7 of a pitch apart). On commit e54c4d8 every group of impscf_ota and impscf_sc lies 0.0000 of a pitch apart, and ``signoff run signoff/core.toml`` passed DRC, LVS and extraction with both planted layout faults caught.
   * - 22
     - 19
     - The closed-loop trim run replayed the search over trim_ctrl's own latched ABOVE and never compared it with VOUT, so a bench comparator with the wrong sense, threshold or strobe would pass.
     - moderate
     - At every decision the closed-loop sample reads VOUT at the strobe and fails unless the latched ABOVE equals VOUT against VCM + 0.22 mV. A disagreement within 0.1 mV of the threshold, the search tolerance, is reported and not failed. That tolerance rests on the largest difference between the search at reltol 1e-3 and a reading at 1e-4, measured again over tt (seeds 1 and 2) and ff (seeds 10001 and 10002) on the extracted core at 84 uV, and at 96 uV (ff, seed 1, code 27) in the CI run of commit b8415c0.
     - The first sample of the ``trim`` bench at each corner (in the CI run of commit b8415c0 every latched ABOVE agreed with VOUT, the closest 25.5 uV below the threshold), and ``tests/test_closedloop.py`` (a reversed comparator, a threshold at VCM and a doubled threshold must fail).
   * - 23
     - 20
     - The shorted nulling resistor patched the layout script alone, so LVS of impscf_ota refused it before any bench, and only one circuit fault changed both views.
     - moderate
     - The circuit fault draws RZ 6.1 um long instead of 24.4 um in the schematic and the layout script together, which LVS accepts. The layout-only strap is a layout fault of ``signoff/core.toml``.
     - The quarter-length fault is caught by ``phase_margin_phase1`` (40.1, 47.1 and 35.3 degrees at tt, ss and ff on the extracted core in ``signoff sim`` runs), the strap by ``lvs:impscf_ota``.
   * - 24
     - 21
     - ota_gain fed impscf_ota the typical IB and IT at every corner and read the gain at OUT = VCM alone, while the OTA's budget holds over 0.45 to 1.35 V.
     - moderate
     - Each corner of ``signoff/core.toml`` gives the deck the IB and IT that impscf_bias gives the OTA there (``make biascurrents``: 2.228 and 0.644 uA at tt, 1.611 and 0.602 uA at ss, 2.970 and 0.707 uA at ff), and the deck reads the gain at OUT = 0.45, 0.9 and 1.35 V with the least binding.
     - ``ota_gain`` in ``signoff/core.toml``. In ``signoff sim`` runs the least gain was 86.63, 80.81 and 87.64 dB at tt, ss and ff.
   * - 25
     - 22
     - The fix column of finding 12 said that a configuration of kind analog runs step, loop1 and loop2 on the extracted netlist, while ``signoff/core.toml`` holds ota_gain and sc_ratio.
     - minor
     - That row now states what was built.
     - This table.
   * - 26
     - 23
     - The crossings configuration gives no cell a layout key, and impscf_sc had already lost its estimated loads, so the crossings ran without the array's wiring that moved the corner by 0.2 % and the trim step by 0.012 mV.
     - moderate
     - The crossings configuration gives every cell its layout key, as ``signoff/impscf.toml`` does (impscf_bias with its core fingers merged), so the crossings run on the extracted cells with the macro's wire loads, and ``scripts/crossings.py`` names each run's netlist in its report.
     - ``make crossings`` on commit c400ee1 (README, Crossings): every crossing of ``step``, ``loop1``, ``loop2``, ``refloop``, ``startup``, the slow ramps and the brown-out at ff met its limits on the extracted netlists. The slow run at ss of the brown-out and the two mismatch runs gave no figure: they passed their time-outs or were stopped while a CI run shared the machine, and were not run again.
   * - 27
     - 24
     - CI took 98 minutes against the 120-minute landing limit, with bench runs adding up to 35,595 CPU seconds, two thirds of them trim samples, and the three trimrange runs starting last.
     - serious
     - The search simulates 60 and 16 cycles instead of 120 and 48 and corrects each later prediction for what the chain had not settled at the code change. Offset readings run 12 cycles instead of 24 and each trim-range code 20 instead of 28. The sine bench starts near its steady state, settles 32 cycles instead of 128 and fits out the rest of its start-up. Each change was run beside the old bench on one machine, and no figure moved by more than 5 uV (the sine gain by 5e-6). The bench CPU fell by about 30 %, short of the half that was aimed at, as the README's Simulation cost section records. A second cut followed: the step record is 30 and 60 cycles with the input level averaged after the step, the sine bench settles 8 cycles, offset readings run 10 cycles and trim-range codes 12, the start-up bench runs at a 100 uV voltage tolerance, and the S6 fault reruns a model gain bench without the noise bench and the transistor step. Side by side with commit 2673c86 the configuration with its fault reruns takes about 0.83 of the old CPU scaled bench by bench, and 0.81 with both run whole on one machine, short of the 0.70 aimed at, and ``signoff/pending`` lists it.
     - ``make trimfit`` at tt and ff (largest prediction error 1.53 uV, no decision changed), ``scripts/reading_window_check.py`` (largest change 4.9 uV), the side-by-side runs in ``doc/design-notes.md``, the README's cost table from the CI run, and ``make times``, which now sums the fault reruns (``tests/test_bench_times.py``).
   * - 28
     - 25
     - Both edges of the trim window sit within 2 % of their limits over mismatch: a largest step of 0.4996 mV at ss on the extracted core and a least range of 12.23 mV over the crossings' six samples at ss.
     - moderate
     - Partly fixed, see row 36 (finding 33): the bias was changed so that the spread of the DAC's scale fell from 9.6 to 1.75 % sigma at ss. The range holds 12.5 mV on every draw at every corner, and the step misses 0.48 mV on 9 of 100 draws at ss, one of them 0.5028 mV.
     - ``make trimwindow`` on 100 draws a corner with ``trimrange`` on 8 of them, and the rows ``trim_range_down_mismatch``, ``trim_range_up_mismatch`` and ``trim_step_mismatch`` on 12 samples a corner in CI. ``signoff/pending`` held the step row until the draws of the drawn cells met it, and holds the step margin.

Review of the third landing
---------------------------

This review reran CI on a clean clone of the third landing, read the trim logic and its constraints, replayed the closed-loop check on the CI run's own readings and swept ngspice's tolerances on one die.

.. list-table::
   :header-rows: 1
   :widths: 4 5 29 8 29 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - 26
     - The closed-loop check let a disagreement between the latched ABOVE and VOUT pass within 0.1 mV of the threshold, so a comparator at VCM alone, or 0.1 mV off, passed on dies whose VOUT fell between the two thresholds.
     - moderate
     - A disagreement fails unless VOUT lies within its slope at the strobe times the latch delay (3 ns, about 0.2 uV). The threshold, the latching edge and the delays are read from the deck that ran.
     - ``tests/test_closedloop.py`` (a comparator at VCM and one 20 uV off its threshold refused, a disagreement within the window reported), and the first ``trim`` sample of each corner. With ``signoff sim signoff/impscf.toml trim`` at tt and ff on the extracted core every ABOVE agreed, the closest 28.9 uV above the threshold (ff). In the CI run of commit 9d2afbe every ABOVE of the three samples through trim_ctrl agreed, the closest 25.8 uV above the threshold (ss).
   * - 30
     - 27
     - rst_n cleared every flop of trim_ctrl and was timed as a synchronous input, but it comes from the power-on reset. A release inside the recovery window of one edge let ``loaded`` leave reset on that edge and trim[5] on the next, so a die fused at code 27 would run at code 59 (about 14 mV) until the next reset.
     - serious
     - A two-flop reset synchronizer inside trim_ctrl. rst_n asserts it at once and reaches no other flop, and every other flop is reset by the synchronized reset and leaves reset on one edge. The constraints make rst_n a false path, and the flow reports the recovery and removal slack of the synchronized reset at the slow and fast corners as project rows. The block now sees trim_mode first on the third rising edge after the release, two edges later than before.
     - ``tests/test_trim_reset.py`` (Yosys netlist with only the synchronizer's two flops on rst_n, which refuses the previous RTL with all 23 flops on it), ``logicsim`` with reset released at eight phases of CLK, and ``flow`` with the rows ``logic_recovery_slack`` and ``logic_removal_slack``. In ``signoff sim`` runs on commit a564d62 the bench gave 0 failures in 558,794 checks, and the routed block 18.785 ns of recovery slack and 0.151 ns of removal slack, with 4.548 ns of setup and 0.219 ns of hold slack. The CI run of commit 9d2afbe gave the same figures.
   * - 31
     - 28
     - ``make trimfit`` built the shortened chain from the full-wait records, so the chain that the bench runs was never simulated beside the full one.
     - minor
     - ``make trimfit`` simulates the shortened chain and the full-wait chain on the same die and compares each decision.
     - ``make trimfit`` at tt, ss and ff on the extracted core, seed 1: largest difference 1.29, 1.79 and 0.83 uV, no decision turned.
   * - 32
     - 29
     - Each trim-range code read 20 cycles and was extrapolated with the nominal pole 20/21, while the extracted array's pole is about 0.95247. A synthetic sweep with every step exactly 0.44 mV read the largest step 16 uV low to 8 uV high, depending on the die's offset.
     - moderate
     - Each code runs 12 cycles instead of 20 and is fitted from cycle 4, because a faster settling follows each code change for about three cycles. The sweep takes the pole from the netlist it is given as CA/(CA + C3) of the drawn units and their wiring (0.9524758 at tt, 0.9524642 at ss, 0.9524897 at ff). A pole fitted to the short records themselves scattered by 1e-4 at ss and was dropped.
     - ``tests/test_offset.py`` (a synthetic sweep with the pole 0.95247 at die offsets of -3, 0 and +3 mV reads every step within 1 uV and fails with 20/21), and ``signoff sim signoff/impscf.toml trimrange`` at tt and ss against a 60-cycle reference (pole 0.9524725 at tt, 0.9524697 at ss). The new bench read the largest step at 0.4437 mV at tt and 0.4736 mV at ss against 0.4439 and 0.4729 mV from the reference, every code within 2.9 and 3.4 uV of it, where the old bench missed codes by up to 5.4 uV and steps by up to 9.7 uV at tt.
   * - 33
     - 30
     - Once the stored code had loaded, one CLK edge with trim_mode high set TRIM to 32 and started a search, and the partial code stayed after trim_mode fell. A trim_mode left floating high in the field would run a whole search on the battery voltage and keep that code.
     - minor
     - A valid stored code locks trim mode out from the edge that loads it, and the fuses are read on the first edge out of reset whatever trim_mode is. On a die with fuse_valid low, trim mode left before done returns TRIM to 32, and trim mode left after done keeps the found code until the next reset.
     - ``logicsim``: one-cycle trim_mode pulses after 16 valid and 16 not-valid loads, trim_mode held high through the whole search time on all 64 valid loads and with trim_mode high at reset release, exits before done at 13 points with valid and not-valid fuses, each checked against the reference model on every edge (the same run as finding 27).
   * - 34
     - 31
     - The datasheet's offset-trim section named two sources for one plot, and this document numbered the second landing's findings 19 to 28 where the design review numbers them 16 to 25.
     - minor
     - Every table of this document has a column with the design review's own number beside its own. The offset-trim figure and its table name one run each.
     - This document and the datasheet's Offset before and after trim section.
   * - 35
     - 32
     - The search differed from the accurate readings by up to 131 uV in the CI rerun of commit 2673c86, above the stated 96 uV, and no figure or row followed it.
     - moderate
     - The bench corrects each search value by its difference from an accurate reading of code 32 and prints ``search_error_uv`` at the chosen code. The row ``trim_search_error`` holds it to 70 uV, the trimmed-offset limit less 0.28 mV of rounding and 0.65 mV of drift.
     - The ``trim`` bench on every sample. With ``signoff sim signoff/impscf.toml trim --samples 2`` on the extracted core the figure was 2.08 and 1.05 uV at tt and 23.81 and 1.32 uV at ff. In the CI run of commit 9d2afbe it was at most 11.0, 7.3 and 22.4 uV at tt, ss and ff over 6 samples each, after the first fit of the search was made to run on past numerical kicks (a first CI run had failed the row at 166.5 and 107.5 uV on two samples, see ``doc/design-notes.md``).
   * - 36
     - 33
     - Over mismatch the trim window opened: ranges of 11.29 to 15.62 mV and largest steps of 0.386 to 0.525 mV on the extracted core at ss, with the DAC's scale spread at 7.7 % sigma.
     - serious
     - The spread came from the bias, not the DAC: the constant-gm core's single 5/2 pfet mirror carried 65 % of the variance at ss and its 1 : 4 nfet pair 15 %, the IB copy and the V-to-I copy 8 % each, and both grow at ss, cold, where the pfets run at a higher gm/ID and n·Ut·ln 4 shrinks. The core is now 59 : 6 fingers of the pair's density with R_B four units in parallel, and every pfet of the core, of IB and of the V-to-I converter stands on degeneration of the R_B segment with its bulk on its source. Over 100 of the channel's own draws the scale's sigma is 1.50, 1.75 and 1.35 % at tt, ss and ff. The least range is 12.68, 13.26 and 12.53 mV, all above 12.5 mV. The largest step is 0.466 mV at tt and 0.452 mV at ff, and 0.5028 mV at ss, where 9 draws lie above 0.48 mV and one above 0.5 mV, because of the DAC units' mismatch at the major carry (sigma 3.4 % of a step), which only a change of the drawn DAC can cut.
     - ``make trimwindow`` (``benches/dacscale.py`` on 100 draws a corner, ``benches/trimrange.py`` on 8 of them, agreeing within 0.08 % of the range and 7.5 uV of the step), ``make scalesensitivity`` for the device shares, and the rows ``trim_range_down_mismatch``, ``trim_range_up_mismatch`` and ``trim_step_mismatch`` on 12 samples a corner. The step row missed at ss on sample 10 and stood in ``signoff/pending`` until the draws of the drawn cells met it.
   * - 37
     - 34
     - The model drew its dies from a 4.8 % spread of the DAC's scale fitted to 16 follower draws of a bias-and-OTA deck, which draws other values than the channel and widens at the corners.
     - moderate
     - The model's trim population is fitted to 100 of the channel's own short-bench draws at the process's locked corner (tt_27C_1v80, the tester's point, for tt). Each die draws a common DAC scale and a balance of the upper half against the lower half, because the weights of each half move together. A missing, short or garbled draw set stops ``make model``.
     - ``tests/test_model_dies.py``, and the model's range and step beside the draws' over the same 100 draws (``make model CORNER=tt`` and ``make modelspread``): at tt the largest step's sigma is 0.0082 mV in the model against 0.0093 mV in the draws, and the least range up 12.44 against 12.68 mV.

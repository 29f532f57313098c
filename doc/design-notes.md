# Design notes

Each entry is a failure met while the channel was built, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## Clock generator gap at the fast corner

The first delay stage used an nfet of 0.42/4 against a pfet of 0.42/2. The clock bench (`make clock`) measured a gap of 2.92 ns between phases at ff, 85 °C, 1.98 V, below the 3 ns budget. The cause is the asymmetry of the stage: the delayed edge that closes the gap is the one pulled by the nfet, and at ff that device is fast enough to eat the margin. The nfet was lengthened to 0.42/8. The gap is now 6.60 ns at that corner and 7.82 ns at tt, and the worst crossing (ss, 85 °C, 1.62 V) still gives 14.29 ns with edges under 2 ns.

## Bench settings read as zero

The step and sine decks first passed their `.param` settings (clock delay, cycle counts) to the post script with `$&name` inside `.control`. That form only expands vectors, so the post script read nothing useful. The decks now hand the settings over with `.meas tran NAME param='NAME'`, which puts them in the run log, and run the analysis from a `.tran` card.

## Output noise above the limit

The first noise estimate gave 208.9 µV rms at tt against the specification's 150 µV. The OTA's broadband part (197.8 µV) dominated. Two causes were found in the device breakdown of the `.noise` run.

1. The IB line had no decoupling, so the bias core's noise modulated the tail and the second-stage sink over the whole width of the phase-1 loop (about 10 MHz), and sampling folds all of it into the band. A 10 pF MIM capacitor from IB to VSS inside impscf_ota gave 133.4 µV at tt and 112.2 µV at ss, but 152.5 µV at ff.
2. At ff the largest part left was the drain noise of the second-stage sink (XM6, 39 % of the output power to 1 GHz), then XM5 and the nulling resistor. Every finger of the IB mirror (diode, tail and sink) now stands on its own 24 kΩ res_high_po, a 60 mV drop, which roughly halves the sink's noise current while keeping the mirror ratios.

With both changes the noise bench gives 116.4 µV at tt, 98.9 µV at ss and 132.6 µV at ff. The phase margins rose slightly (phase 1: 82.7° at ss, 72.7° at ff), and the step and sine benches at tt still meet their rows.

## V-to-I converter headroom

The pfet fingers of the V-to-I converter in impscf_bias were first 4/8. At ss, −40 °C, 1.62 V their source-gate voltage left too little room for the amplifier's output device below them. Fingers of 8/4 lower it. The refloop bench at ss now settles FB within 0.42 mV of VCM with 94.9° of margin.

## Stop message of the shared ngspice library

The trim and trim-range benches run the channel in one libngspice session that stops, changes the trim sources and resumes. ngspice-45 reports the first stop of such a transient as "doAnalyses: Too many iterations without convergence", although the run has stopped at the requested time. The session wrapper treated the line as a failure, so neither bench returned a figure. The wrapper now lets that one line through only right after a "condition met: stop" line, and still checks that time has reached the stop point. A run stopped at 10 cycles and resumed to 30 matched the same deck run through in batch mode to 32 µV on a 0.3 V settling.

## Offset change with supply at ff, cold

The first `make injection` run, with the default reltol, found a change of 0.44 mV from 1.8 to 1.98 V at ff, −40 °C against the 0.2 mV budget of impscf_sc, with readings that were not monotonic in supply. The rerun after the accuracy fix below finds at most 0.074 mV (tt, 85 °C, 1.8 to 1.98 V) over every process and temperature, so the first result was numerical.

## Looser time-step control rejected

To cut the cost of the trim bench, the offset decks were tried with `.options trtol=20`, which ran about a third faster. At 1.98 V and −40 °C the held readings then jittered by ±20 µV from cycle to cycle, and the trim readings moved by up to 22 µV. The option was dropped. The KLU solver stays, because its samples matched the default solver's to better than 1 nV at a fifth less CPU time.

## Accuracy of the offset readings

The first trim runs at ff read a trimmed offset of 1.05 mV at 1.62 V, −40 °C on one sample, where the settling fit had run to its pole bound of 0.999. The samples of that run scattered by ±10 µV from cycle to cycle and the clock edges moved by up to 2.7 ns from one period to the next, although the clock bench (0.5 ns step) gives a clean 5.9 ns gap there. A later run read 1.72 mV at 1.98 V, 85 °C on another sample with a clean settling. Both are numerical. The readings depend on charge of a fraction of a femtocoulomb that the switches leave each cycle, and ngspice's default reltol of 1e-3 lets each Newton solution sit far enough off to move that charge.

The two cases were rerun against references at a 2.5 ns largest step.

| Case | Reference, 2.5 ns | Default, 50 ns | Default, 10 ns | reltol 1e-4, 50 ns | gear, 50 ns |
|---|---|---|---|---|---|
| ff, −40 °C, 1.62 V, sample 2, code 37 | −0.165 mV | −0.044 mV | −0.171 mV | −0.162 mV | −0.399 mV |
| ff, 85 °C, 1.98 V, sample 3, code 30 | −0.032 mV | | +1.717 mV | +0.076 mV | |

A grid of forced time points every 2 ns after each clock edge made the first case worse (−0.69 mV), because ngspice restarts at first order after every breakpoint. Every channel deck now runs with `reltol=1e-4` and a 50 ns largest step, which costs about 1.5 to 3 times the default. The trim search alone keeps the default, because its 990 chained cycles would otherwise exceed the 30 minutes that a bench run may take. Its readings at 27 °C and 1.8 V differ from those at 1e-4 by 62 µV at ff, 13 µV at tt and 42 µV at ss, which acts like a tester comparator's offset on the 0.22 mV threshold. The untrimmed and trimmed figures are read again at 1e-4 in runs of their own. Every held or swept reading is extrapolated with the capacitor-ratio pole of 20/21 instead of a free pole, which the scatter had pulled away. The remaining error of about 0.1 mV against the fine-step reference is carried in the trimmed-offset figures. The tighter tolerance also moved the step bench's DC gain at tt from −1.0022 to −0.99997, so the default tolerance had put a −0.2 % error on the gain as well.

## Trim step at the edge of its window

With a 17-unit reference diode the DAC unit was IT/17, and the largest step between adjacent codes was 0.491 mV at ss, −40 °C, 1.62 V against the 0.5 mV limit (0.456 mV at tt, 0.443 mV at ff). Mismatch adds to the nominal figure, and one sample at ss had already reached 0.505 mV. The step is 2·I_unit/gm1 and the window is 0.39 to 0.50 mV, so the unit current was lowered by 17/18 with an 18th diode unit. `trimrange` on the schematic now gives a largest step of 0.461 mV at ss with ranges of 14.43 mV down and 14.25 mV up.

## Devices that the kit cannot draw

The nulling resistor was res_high_po at w = 1 µm, a width for which the kit has no model or generator, and the 10 pF IB decoupling and 6 pF Miller capacitor were single MIM plates of 70 and 54.6 µm, beyond the 30 µm side of the kit's MIM device. RZ is now 1.41 µm wide and 24.4 µm long (5.765 kΩ against 5.771 kΩ at tt), CB is six 28.5 µm units (9.85 pF) and CC is four 27.22 µm units (5.99 pF). On the schematic loop1 gives 77.5°, 82.9° and 72.4° at tt, ss and ff (77.6°, 82.7° and 72.7° before), loop2 77.8°, 82.8° and 72.5°, and the noise estimate 116.4, 98.9 and 132.7 µV.

## Cost of the trim search

The trim search simulated every wait of the tester in full: 240 cycles before the first decision and 125 before each later one, 990 cycles with the final settling. At the search tolerance a cycle costs about 0.5 s of CPU, so the search was more than half of a trim sample and the trim rows set the length of the CI run. Each decision now simulates 120 cycles (first) or 48 cycles (later) and predicts the tester's sample at cycle 240 or 125 with a fit of the known capacitor-ratio pole 20/21, skipping the first 40 or 2 cycles. `make trimfit` runs the full waits on one sample and compares the prediction from the shortened record with the sample itself at each decision. At tt and ss (seed 1) the largest difference was 1.75 µV and no decision changed, against the 62 µV by which the search tolerance already moves a reading. The search now takes 360 cycles.

Each offset reading then cost more than the whole search. A reading starts from VCM on every plate and fits the known pole over cycles 5 to 35. `scripts/reading_window_check.py` refitted the 36 readings of two trim samples at each of tt, ss and ff (schematic, 36-cycle records) over shorter records. Over cycles 5 to 23 the largest change was 1.89 µV, against about 0.1 mV of error that the readings carry from the time step. The readings now run 24 cycles, which saves a third of their cost. A trim sample now takes about 360 cycles at the search tolerance and 144 at the reading tolerance, against 990 and 216 before.

## MIM top plates shorted to their bottom plates

The first drawing of impscf_ota joined neighbouring MIM top plates with met4 bridges. Magic's cap_mim_m3_1 device draws a met4 strip down one side of every unit, joined to the bottom plate by via3, and the bridges crossed it, so each capacitor group was shorted. LVS of the cell found it. The top plates now join through tabs into a met4 bus in the gap between the rows, and the bottom plates join through those strips.

## Metal near the MIM and other layout rule failures

Met3 within 1.34 µm of a MIM that is not its own plate breaks capm.11, so met3 bridges between plates failed and the 31.2 µm pitch left one plate 1.04 µm from its neighbour. No met3 now joins two plates, and the pitch is 31.6 µm. The 40 µm DAC units put n-diffusion more than 15 µm from a substrate tap (LU.2), so a tap runs between every two DAC rows and a second one above the mirror row. The generator's implants on 5 µm fingers at a 3.2 µm pitch left 0.37 µm gaps against the 0.38 µm rule, so one implant rectangle now covers each row. In impscf_sc the widened local-interconnect pads on the switches' 0.17 µm tie rings broke li.3, and the wide met3 shield needed 0.5 µm of clearance (m3.3c and m3.3d). Every one of these was found by the DRC of `signoff/core.toml`.

## IB shorted to VSS

The gate bar of the IB mirror ran over the tied-off dummy at the end of the row, which joined IB to VSS. LVS found it. The bar now stops at the last active finger.

## C2 and C3 unequal in the first array

The first extraction of impscf_sc gave C2/C3 0.16 to 0.20 % high at the three corners, against the 0.1 % row. The plate tabs of the quad were placed by column instead of by role, so a2 and a3 did not leave as a mirrored pair, and both rows crossed the axis beside the via stack of b. The coupling to b was 9.03 fF from a2 and 8.87 fF from a3, and 0.27 fF against 0.05 fF to VX. The tabs are now placed by role, a2 and a3 cross under the grounded ring and stay off the axis. The extraction gives 8.8094 fF and 8.8101 fF to b, and `sc_ratio` reads C2/C3 0.021 to 0.028 % high. The bench itself first lost precision, because it kept each AC reading as a six-digit text value, and C3 is the difference of two 4.4 pF readings. It now reads the three runs from their own result sets.

## Phase margin of the extracted OTA

With impscf_ota extracted and the rest of loop1 from the schematic, the phase-1 margin at tt fell from 78.1° to about 75°. The wiring and bottom-plate capacitance on OUT (367 fF, mostly the Miller plates over the DAC array) cost 2.2°, and X and D (221 fF together) 2.6°. Moving the steering logic next to the core cut X and D to 108 and 100 fF and gave back 0.5°. The margin stays above 69° at every corner against the 60° row, so the Miller plates stay over the devices.

## Search pole of the drawn channel

With the drawn array, C3 and CA carry their own fringe and wiring capacitance, and `sc_ratio` reads CA/C3 0.19 % above 20 at tt. The channel pole then sits at about 0.95247 instead of 20/21. A fixed pole of 20/21 fitted to the railed recovery before the first trim decision left a residual of 10 µV rms and, by a synthetic check at that pole, a 23 µV error in the predicted sample at cycle 240. The first decision now fits the pole as well (bounded to 0.9 to 0.99) on that recovery, and every later decision uses the pole that it found. The offset readings keep the fixed pole, because their amplitude is only the offset itself and the same pole error moves them by about 2 µV.

## Start-up bench too slow on the extracted OTA

In the first CI run with both cells drawn, `reference_startup` had no figure at tt and ff for the 100 µs ramp: the run passed its 5 minute time-out. A probe of that deck run to 6 µs took 180 s for 8,343 time points, about 36 Newton iterations each, against 45 time points and 1.5 s with the schematic OTA, and 12 µs of the ramp took 15,000 points. Dropping the extracted wiring capacitance alone made it fast again; halving that set by rows found no single capacitor, only the ones on the trim DAC's steering nodes and their neighbours. Below a few tens of mV of supply those nodes sit between off devices and up to 0.2 pF of wiring, and Newton's updates there wander by a few µV, above the 1 µV default voltage tolerance. Neither gear integration, more iterations per point, a lower gmin, a 1 TΩ shunt on every node, KLU nor other pivot settings changed the count; a 10 µV tolerance did (the whole 141 µs run in 105 s). That tolerance is below reltol's share for every node above 10 mV, and the start time at the 1 µs ramp stays 0.5009 µs at tt with it and without it. The bench now sets vntol to 10 µV, its largest step follows the ramp, and the time-out is 10 minutes. `signoff sim signoff/impscf.toml startup` then gave 0.5009 µs (tt), 1.2809 µs (ss) and 0.3009 µs (ff) for the 1 µs ramp and settled before the end of the 100 µs ramp at all three.

## trim_ctrl silent under d_cosim with Icarus

The first closed-loop deck loaded trim_ctrl into d_cosim with `simulation="ivlng"` and an image from `iverilog`. ngspice ran without a message, but every output stayed at 0 and the block's `initial` text never printed, even for a one-gate test module. A missing image made the run hang instead. Naming the VVP library and the shim's VPI module in `lib_args`, or putting their folder on the linker's path, changed nothing, and the cause was not found. The bench now compiles trim_ctrl with ngspice's `vlnggen` script (Verilator) into a library in the run folder. The same one-gate test and the trim search then behaved as the RTL says.

## Verilator read a comment as a pragma

The d_cosim wrapper of trim_ctrl began a comment with the simulator's own name followed by an apostrophe, and `vlnggen` stopped with BADVLTPRAGMA. Because the script still exits with status 0, the closed-loop bench checks that the library file exists after the build. The comment was reworded.

## Closed-loop trim three times slower than the search

With trim_ctrl, its bridges and the bench comparator in the deck, 40 cycles of the channel on the extracted core at tt took 87 s of wall time against 36 s with fixed trim sources, and 16,247 time points against 6,672. Moving the digital clock edges onto the analog clock's own breakpoints and fixing the comparator's input changed nothing. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device. The closed-loop run now sets `xtrtol=7`, which restores the step control of the chained search (30 s and 6,713 time points for the same 40 cycles).

## Array charge read low by the sum of the source current

The model first took C2, C3 and CA from the netlist and used the array bench only for the switch charge, because the bench's charge per volt disagreed with the netlist: at tt it read C2 0.361 % and C3 0.402 % low. The bench summed the held VX source's current with the trapezoidal rule, while ngspice had integrated the array's charges with Gear's formula, so the sum did not telescope and lost part of every transfer. The same error put spurious terms into the switch charge (+150 and −238 aC/V² and aC/V³ against VOUT), and these set the model's THD at −76.3 dB. Each held VX now feeds an F source into a 1 pF counter capacitor, which ngspice integrates with the same formula as the array, so the counter's voltage follows the charge exactly. The counter starts from an `.ic` of 0 V, because a floating counter node made the operating point fail. At tt the array bench now gives C2, C3 and CA within 0.005 % of the netlist, the switch-charge terms are below 5 aC/V³, and the model takes its three capacitors from the bench.

## Cost of the sign-off

The bench runs of `signoff run signoff/impscf.toml` added up to about 25,600 CPU-seconds, two thirds of it in the trim bench, and the entries below cut it. Each change was run against the unchanged tree (commit 74b4288) on the same machine, at the same corner and sample and, where the last table says so, started together, with every run single-threaded through `signoff sim signoff/impscf.toml BENCH --corner CORNER` on the extracted core. No run was made at ss. CPU seconds were read from each run's process and its children. The machine was shared, so the seconds are good as ratios between old and new and not as absolute figures. A first batch of 16 runs on four cores lost its step, sine and trim-range runs to their time-outs, which count wall time, and those were run again with at most two runs on a core.

signoff starts the runs in the order of the rows of the locked limits file (each row's corners, then its samples) and gives them to a pool as wide as the machine. The order of the `[[bench]]` entries in `signoff/impscf.toml` plays no part, so the trim-range runs still start after the 18 trim runs.

## Shorter trim search

The search simulated 120 cycles before the first decision and 48 before each later one. It now simulates 60 and 16 and fits cycles 30 to 59 and 2 to 15. A chain that changes code after 16 cycles carries what it has not settled into the next decision, so each later prediction is moved by the chain's VOUT at the code change against the tester's VOUT there (the previous prediction), decayed over the 125-cycle wait. A first version that used only the fitted settled level and the tester's VOUT missed by up to 7.7 µV, because a code change also moves VOUT at once, before the settling starts.

`make trimfit` now refits the full-wait records of every decision over the shortened windows, with the state that a shortened chain leaves at each code change added back. With `make trimfit CORNER=tt` and `make trimfit CORNER=ff` (seed 1, extracted core) the largest difference from the sampled value was 1.53 µV at tt and 1.28 µV at ff, against 3.4 and 3.5 µV for 12-cycle records, and no decision changed. The search now takes 140 cycles instead of 360.

## Shorter offset readings

Each reading now runs 12 cycles and fits cycles 3 to 11 with the fixed pole, instead of 24 cycles fitted from cycle 5. `scripts/reading_window_check.py` refitted 10 readings of 36 cycles (seed 2 of tt and ff, code 32, at 27 °C and 1.8 V and at the four hold points). Against the fit of cycles 5 to 35 the 12-cycle fit moved them by 4.9 µV at most (tt, 1.98 V, −40 °C), the 24-cycle fit by 0.9 µV. Longer short windows did not do better (16 cycles: 4.3 µV), so the part that remains is a slow drift of a few µV and not the settling itself. It is small against the 0.1 mV that every reading carries from the time step.

Putting the readings of one die into fewer runs (code 32 and the chosen code in one run, both supplies of a temperature in another) was weighed and not done. A run of the operating point and two cycles cost 5.9 s against about 30 s for a 12-cycle reading (tt, seed 2), so three fewer runs would save about 18 s of a sample, and a supply step inside a run would add a settling of the bias circuit that the fixed-pole fit does not model.

| Sample (extracted core) | CPU, 74b4288 | CPU, shortened | Untrimmed offset | Trimmed offset, largest | Code |
|---|---|---|---|---|---|
| tt, seed 2 | 643 s | 374 s | −1.2400 → −1.2382 mV | 0.1600 → 0.1601 mV | 35, 35 |
| ff, seed 10001 | 731 s | 388 s | −1.9595 → −1.9592 mV | 0.2086 → 0.2085 mV | 37, 37 |
| ff, seed 10002 | 682 s | 392 s | +1.7239 → +1.7235 mV | 0.1690 → 0.1689 mV | 28, 28 |

These come from one batch of 16 runs on four cores, all started together (`signoff sim ... trim --corner tt_27C_1v80 --samples 2` and `--corner ff_85C_1v98 --samples 2 --seed 1` in each tree). None of the 18 readings moved by more than 3.5 µV (ff, seed 10001, 1.98 V, −40 °C: 0.1857 → 0.1822 mV), and every search prediction stayed within 1.7 µV of the old one.

## Sine record from the steady state

The sine bench started VOUT at VCM and let 128 cycles settle before the 128 that it measures. It now starts VOUT at +100 mV, where the ideal filter's steady state puts it before the first sample, settles 32 cycles, and fits the measured cycles with the tone, an offset and a settling of the pole 20/21, so what is left of the start-up does not leak into the tone. The run is 161 cycles instead of 257.

At tt the old bench read 0.704302 and the new one 0.704297 (`signoff sim signoff/impscf.toml sine --corner tt_27C_1v80` in each tree, started together on one core, 650 s against 450 s of CPU). The old record refitted with the settling term gives 0.7042972, so the 5e-6 between the two is the start-up that the old bench's 128 settling cycles had left in its record.

## Shorter step record rejected

The step bench was run with 40 cycles before the step and 90 after instead of 60 and 120 (429 s against 329 s of CPU at tt, old and new started together on one core). The gain moved from −0.999904 to −0.999892 and the corner from 1983.902 to 1983.899 Hz. Refitting the old record over the shorter windows moved the gain by only 3e-6, and the rest came from the input level, which the bench reads over the last 10 cycles of the record and which was 4.3 µV lower after 90 cycles than after 120. The saving was about 350 CPU-seconds over the three corners, so the bench was left as it was.

## Shorter trim-range records

The trim-range sweep reads 14 codes in one session, from code 32 up to 63 and then from 31 down to 0, each fitted with the pole 20/21. Each code now runs 20 cycles instead of 28. At tt (`signoff sim signoff/impscf.toml trimrange --corner tt_27C_1v80`, each run on a core of its own, the old one first) it took 565 s of CPU against 857 s, and no code's reading moved by more than 2.5 µV (code 31). Range down went from 13.9973 to 13.9960 mV, range up from 13.7270 to 13.7251 mV, and the largest step from 0.4439 mV (codes 33 to 34) to 0.4469 mV (codes 7 to 8). A step of the superposed table combines up to six readings (codes 7 to 8 takes codes 8, 4, 2, 1 and twice code 0), so a few µV on each can move it by that much and move where the largest step falls. At ff, with old and new started together, it took 594 s against 829 s, and the three figures went from 13.6199, 13.3427 and 0.4332 mV to 13.6183, 13.3422 and 0.4312 mV.

## Trim-range sweep in code order rejected

A first version walked the codes from 0 to 63, started VOUT at −14 mV, ran 14 cycles a code and fitted one pole over all of them. At tt it took 428 s of CPU against 857 s for the 28-cycle sweep, but the shared pole came out at 0.952178, the free poles of single codes scattered from 0.95159 to 0.95267, and the figures moved: range down 13.9973 → 14.0142 mV, range up 13.7270 → 13.7274 mV, largest step 0.4439 → 0.4520 mV. A 14-cycle record after an unsettled code change does not hold the pole well enough, so that version was dropped.

## Comparator check in the closed-loop trim

The closed-loop sample compares each latched ABOVE with VOUT at the strobe. It first let a disagreement within 0.1 mV of the threshold pass, the difference between the search and an accurate reading, which is another quantity. A comparator at VCM alone, or 0.1 mV off its threshold, passed on every die whose VOUT fell between the two thresholds (finding 26 of the design review).

The latched ABOVE and VOUT come from the same falling CLK edge of one transient, so they can differ only by what VOUT moves between the measure and the latch. The bench now reads VOUT at the strobe and 51 ns before it, and takes the slope. It reads the threshold (VTESTREF), the edge on which the latch is clocked and the delays of the clock bridge, the inverter and the comparator bridge from the kept deck `trim_logic.sp`, with XSPICE's 1 ns default where the deck sets none, and checks that the strobe measure fell on that edge in the cycle before each decision. A disagreement passes, and is printed, only when VOUT lies within the slope times that delay of the threshold. A deck with a missing or garbled threshold, latch, bridge or clock line stops the bench.

At the strobes of the closed-loop runs (commit 3adc832 with the trim_ctrl of commit e8f6e96) VOUT rose 66 to 75 V/s at tt and fell 103 to 109 V/s at ff, which gives windows of 0.20 to 0.33 µV. Every decision agreed, the closest with VOUT 52.3 µV above the threshold at tt and 28.9 µV above it at ff (the sixth decision). `tests/test_closedloop.py` refuses a comparator at VCM on dies 0.01, 0.12 and 0.21 mV above VCM, a comparator 20 µV above or below its threshold on dies between the two thresholds, a reversed comparator and a doubled threshold, passes a disagreement of 0.05 µV within a 0.3 µV window and fails it with a 0.03 µV window.

## Trim sample through trim_ctrl

The sample of seed 1 keeps its 866-cycle closed-loop run and gains only the shorter readings. At tt it took 781 s of CPU against 826 s for the old bench, each run on a core of its own but not at the same time (the new run shared its core for part of its 17 minutes, and its first run had failed on the missing clock vector). Every figure stayed within 0.8 µV: untrimmed 2.3801 → 2.3796 mV, trimmed largest 0.3838 → 0.3835 mV, code 27 from both, with the same six trial codes and ABOVE answers.

## Cost after these changes

| Bench, corner | CPU, 74b4288 | CPU, now | Figures, 74b4288 → now | Runs |
|---|---|---|---|---|
| trim, tt, seed 1 (trim_ctrl) | 826 s | 781 s | 2.3801 → 2.3796 mV, 0.3838 → 0.3835 mV, code 27 | one core each, not together |
| trim, tt, seed 2 | 643 s | 374 s | −1.2400 → −1.2382 mV, 0.1600 → 0.1601 mV, code 35 | together, 16 runs on 4 cores |
| trim, tt, seed 2 | 488 s | 225 s | the same | one core each |
| trim, ff, seeds 10001 and 10002 | 731 and 682 s | 388 and 392 s | see the offset readings above | together, 16 runs on 4 cores |
| trimrange, tt | 857 s | 565 s | 13.9973 → 13.9960, 13.7270 → 13.7251, 0.4439 → 0.4469 mV | one core each, one after the other |
| trimrange, ff | 829 s | 594 s | 13.6199 → 13.6183, 13.3427 → 13.3422, 0.4332 → 0.4312 mV | together, one core each |
| sine, tt | 650 s | 450 s | 0.704302 → 0.704297 | together on one core |
| step, tt | 429 s | unchanged | | |

Scaled bench by bench from the 25,600 CPU-seconds of the faster CI machine (15 shortened trim samples at about 0.55 of their time, the 3 samples through trim_ctrl at 0.95, trim range at 0.69, sine at 0.69, the rest unchanged), the configuration should now take about 17,800 CPU-seconds, a cut of about 30 %. That misses the 12,000 that halving would need. The three samples through trim_ctrl (about 3,700 s) and the 108 offset readings at reltol 1e-4 (about 40 % of what remains of the trim bench) are now the largest parts, and neither the closed-loop waits nor the reading tolerance can be cut without a new proof.

## Quarter-length nulling resistor shorted X to VDD

The planted design slip draws RZ 6.1 µm long instead of 24.4 µm in the schematic and in the layout script. The first layout patch moved the met1-to-met2 via and the met2 wire of X down to the shorter resistor's head, and LVS of impscf_ota found X joined to VDD, because that wire then crossed a VDD strap. The patch now keeps the via and the wire where they were and runs a met1 strip along the resistor from each new head to them. `signoff run signoff/core.toml --only lvs,drc` passed on the patched copy, and loop1 on its extraction gave 40.1, 47.1 and 35.3° at tt, ss and ff.

## Bound on the search error

The trimmed-offset row of 1.0 mV has to hold the rounding residual and the drift at the hold points. The search keeps the largest code whose VOUT is not above VCM + 0.22 mV, so with steps s of at most 0.5 mV and a search that is off by d, the residual at 27 °C and 1.8 V lies in (0.22 mV − s − d, 0.22 mV + d], at most 0.28 mV + d. The architecture's after-trim budget gives step drift times code 0.25 mV, the change of charge injection over supply 0.2 mV and temperature drift 0.2 mV, so d may be 1.0 − 0.28 − 0.65 = 0.07 mV. The project row `trim_search_error` holds the trim bench's `search_error_uv` to 70 µV. Before the change below the search missed that bound: the old bench differed by up to 80.6 µV at tt and 96.0 µV at ff on the samples run here, and finding 32 of the design review found 131 µV in its CI rerun of commit 2673c86.

## Search corrected at code 32

The search at reltol 1e-3 differs from the accurate reading at reltol 1e-4 by an amount that changes little between the codes of one die: 73.9 and 80.6 µV low at codes 32 and 27 on seed 1 at tt, 21.3 and 20.3 µV at codes 32 and 35 on seed 2, 77.1 and 96.0 µV at codes 32 and 27 on seed 1 at ff, 43.5 and 44.8 µV on seed 2 (old bench, numbers from the runs below). The bench now reads code 32 at reltol 1e-4 before the search, takes the search's difference there as the die's correction and decides every trial on the corrected value. The closed-loop sample gets its correction from a 60-cycle run of its own deck before the long run, and moves the bench comparator's threshold by it. The figure is taken at the chosen code, which the correction did not use.

Each tree ran `signoff sim signoff/impscf.toml trim --corner CORNER --samples 2 -j 1` on a core of its own, the old bench (commit 2673c86) and the new one (commit 28c084f with the trim_ctrl of commit 2673c86 and a synchronizer latency of 0) started together. CPU seconds of the two samples:

| Corner | Old | New | Seed 1, old → new | Seed 2 | `search_error_uv`, seeds 1 and 2 |
|---|---|---|---|---|---|
| tt | 1117 | 1179 | code 27 → 26, trimmed 0.3835 → 0.2136 mV | code 35, every reading unchanged | 2.08, 1.05 µV |
| ff | 1184 | 1249 | code 27 → 26, trimmed 0.3832 → 0.1956 mV | code 35, every reading unchanged | 23.81, 1.32 µV |

The 60-cycle run took 43 s (tt) and 47 s (ff), which is most of the 5 % added. The untrimmed readings did not move. On seed 1 the chosen code moved from 27 to 26 at both corners, and this is a correction. The old bench's own reading of code 27 at reltol 1e-4 was +0.2751 mV at tt and +0.2731 mV at ff, above the 0.22 mV threshold, so the tester's rule clears bit 0 there. The old search had read +0.1945 and +0.1771 mV at reltol 1e-3 and kept it. Code 26 reads −0.1428 mV (tt) and −0.1483 mV (ff).

The ff figure of seed 1 is the largest seen. The 60-cycle run predicted the first decision 5.5 µV above what the long run sampled there, and the search's error moved by 18.2 µV between codes 32 and 26 (−77.1 and −95.3 µV), so the correction is close to a die constant but not exact. A search at reltol 1e-4 was not tried. It would cost about three times as much a cycle, which is about 200 s more for each shortened sample and 1,500 s more for each closed-loop sample, and the tolerances between 1e-4 and 1e-3 moved a reading by 0.12 to 1.0 mV, not monotonically (finding 32 of the design review).

## Entry edge after the reset synchronizer

trim_ctrl now releases its reset through two flops, so with reset released at 0.5 µs and trim_mode high at 0.6 µs it starts its search on the third rising CLK edge (edge 2) instead of the first. The closed-loop bench counts its decision and read edges from the constant `SYNCHRONIZER_EDGES`. To catch a constant that does not match the logic, it reads TRIM and DONE one edge before the first decision and one edge after it: the code must be 32 with DONE low before the decision and must have left 32 after it. Runs on copies whose trim_ctrl waits 20 and 10 cycles instead of 240 and 125 (schematic, tt, seed 1) showed all four pairings. The present trim_ctrl passed with the constant at 0 and the synchronized one with 2. The present trim_ctrl with 2 stopped with "trim_ctrl drives code 16 (DONE 0) before edge 21: its search started before edge 2", and the synchronized one with 0 with "trim_ctrl still drives code 32 after edge 20: its search started after edge 0".

## Shortened chain beside the full waits

`make trimfit` used to run the search with the full waits and build what the 60- and 16-cycle chain would have seen by adding a computed remainder to the full-wait records, so the chain that the bench runs was never simulated beside the full one (finding 28 of the design review). It now reads code 32 at reltol 1e-4, runs the chain with the tester's full waits in one ngspice session, and then runs the bench's shortened chain in another session, taking the full chain's answers so that both walk the same codes. Each decision's prediction is compared with the full chain's sample, and a decision counts as turned when the two fall on opposite sides of the corrected threshold.

Differences in µV, prediction less sample, from `make trimfit CORNER=tt`, `CORNER=ss` and `CORNER=ff` at seed 1 on commit 5ee5910:

| Decision | Code | tt | ss | ff |
|---|---|---|---|---|
| 1 | 32 | +0.05 | −0.16 | +0.08 |
| 2 | 16 | −1.29 | −1.79 | −0.83 |
| 3 | 24 | +0.25 | +0.31 | +0.16 |
| 4 | 28 | +0.10 | +0.08 | +0.01 |
| 5 | 26 | −0.02 | −0.04 | −0.01 |
| 6 | 27 | +0.04 | +0.05 | +0.03 |

No decision turned and no run failed. The closest decision to the threshold was the sixth, 22 µV above it at ss after correction. Each run took 727 to 749 s of CPU, 605 to 621 s of it in the full chain. The largest difference sits at the second decision, which follows the largest code change (32 to 16) after only 60 cycles of recovery from the railed start.

## trim_ctrl outgrew its block

After the reset synchronizer and the trim-mode lockout were added, the OpenROAD flow stopped in global placement with GPL-0301 (utilisation 106.8 %). Synthesis gave 1,316 µm² of cells with 26 flip-flops, against 1,172 µm² with 23 before, which filled 87 % of the 40 × 40 µm core at the floorplan. The 17 port buffers that the placer inserts took it past 100 %. The die is now 70 × 70 µm with a 50 × 50 µm core (`flow/trim_ctrl/config.mk`), and the routed block uses 1,574 µm², 65 % of the core (`signoff sim signoff/impscf.toml flow --corner tt_27C_1v80` on commit a564d62).

## A synchronized reset in a two-state simulator

With the synchronizer in place, the first check of the logic bench failed with trim = 0 while rst_n was low. Verilator starts every flop at zero, so the synchronizer's output was already low when the bench first pulled rst_n low, and the falling edge that resets the rest of the block never came before the first clock edge. The bench now clocks the block twice before its first reset. Icarus starts the flops unknown and sees the edge, and silicon is not affected, because the reset pins of the flops are level-sensitive.

## Pole of the trim-range sweep

The trim-range sweep extrapolated each code's 20-cycle record with the capacitor-ratio pole 20/21 = 0.952381, while the drawn array's wiring puts the channel pole at about 0.95247 (finding 29 of the design review). A synthetic sweep in the bench's code order with that pole and known steps read the steps of the superposed table up to 15.5 µV off through the old fit (`tests/test_offset.py`, die offsets of −3, 0 and +3 mV). The sweep now takes the pole from the netlist it is given, as CA/(CA + C3) with the capacitance of the drawn units at an operating point of one impscf_sc and the extracted wiring that parallels them (`offset.array_pole`, 2 s a run). It gives 0.9524758 at tt, 0.9524642 at ss and 0.9524897 at ff, where the transistor step of the step bench gives 0.9524749 at tt.

A reference sweep of 60 cycles a code, whose records hold the pole themselves, gave 0.9524725 at tt and 0.9524697 at ss from one pole fitted to every code from cycle 4 (`signoff sim signoff/impscf.toml trimrange` at each corner on a copy of the tree with 60 cycles a code and a 60-minute time-out, 1,996 s and 1,983 s of CPU, extracted core). Read with the netlist's pole instead, no code of the reference moves by more than 0.2 µV. Against it, the old bench (20 cycles, pole 20/21) read single codes up to 5.4 µV off and the steps of the superposed table up to 9.7 µV off at tt, and put the largest step at 0.4469 mV between codes 7 and 8 where the reference has 0.4439 mV between codes 47 and 48.

## Trim-range records of 12 cycles

With the pole right, each code now runs 12 cycles instead of 20 and is fitted from cycle 4 to 11. A code change starts a second, faster settling that lasts about three cycles, so the fit leaves out cycles 2 and 3, which the old fit used. The sweep takes 168 cycles instead of 280.

| Figure at tt | Old bench, 20 cycles, 20/21 | Reference, 60 cycles | New bench, 12 cycles, netlist pole |
|---|---|---|---|
| range down | 13.9960 mV | 13.9983 mV | 13.9992 mV |
| range up | 13.7251 mV | 13.7285 mV | 13.7297 mV |
| largest step | 0.4469 mV (codes 7 to 8) | 0.4439 mV (codes 47 to 48) | 0.4437 mV (codes 47 to 48) |
| least step | 0.4336 mV | 0.4283 mV | 0.4297 mV |
| largest code off the reference | 5.4 µV | | 2.9 µV |
| largest step of the table off the reference | 9.7 µV | | 2.7 µV |
| CPU | 643 s | 1,996 s | 403 s |

| Figure at ss | CI run of commit b8415c0 | Reference, 60 cycles | New bench, 12 cycles, netlist pole |
|---|---|---|---|
| range down | 14.83 mV | 14.8255 mV | 14.8261 mV |
| range up | 14.61 mV | 14.6162 mV | 14.6162 mV |
| largest step | 0.473 mV | 0.4729 mV (codes 47 to 48) | 0.4736 mV (codes 33 to 34) |
| largest code off the reference | | | 3.4 µV |
| largest step of the table off the reference | | | 4.1 µV |
| CPU | | 1,983 s | 406 s |

At tt the new bench moved single codes by up to 5.4 µV against the old bench (code 8), each toward the reference, which the old bench missed by up to 5.4 µV. A few µV between any two sweeps of different lengths remain, as the 16- and 20-cycle sweeps below show even with the right pole. At ff, where no reference was run, the new bench read 13.6202 mV down, 13.3470 mV up and a largest step of 0.4325 mV (codes 33 to 34) with the pole 0.9524897, in 406 s.

## Pole fitted to the sweep rejected

A first version fitted one pole to the records of all 14 codes, each with its own start and final level. On 12-cycle records at tt (200 ns largest step, 382 s of CPU) the fit from cycle 2 found 0.952135 and moved the readings by up to 19.5 µV. From cycle 3 it found 0.952374 and from cycle 4 0.952463, which showed the faster settling after each code change. Fitted from cycle 4, the pole still scattered at ss: 0.952353 with 12 cycles a code (381 s), 0.952452 with 16 (567 s) and 0.952395 with 20 (686 s), against 0.9524697 from the 60-cycle reference, and the 12-cycle sweep at ss read single codes up to 11.1 µV and steps up to 9.0 µV off the reference. At tt, 16 cycles gave 0.952434 (585 s). The records of a short sweep do not hold the pole to better than about 1e-4 at ss, so the pole now comes from the netlist. With the netlist's pole, the same 12-, 16- and 20-cycle records at ss read within 3.4, 4.0 and 1.9 µV of the reference, and the 16-cycle records at tt within 3.2 µV.

## Offset readings of 10 cycles

Each offset reading of the trim bench now runs 10 cycles and fits cycles 2 to 9 with the capacitor-ratio pole, instead of 12 cycles fitted from cycle 3. Because a reading starts from the same state and its time step does not depend on the stop time, a 10-cycle run follows the first 10 cycles of a 12-cycle run. The 12 readings of seeds 10001 and 10002 at tt, refitted over cycles 2 to 9, moved by at most 1.16 µV (10001, trimmed at 1.8 V and 27 °C). The new bench then ran both samples: no reading moved by more than 1.1 µV, both searches ended on the same codes (37 and 28), and the readings of the two samples took 315 s against 365 s of wall time in the one-core runs, the whole bench 533 s against 579 s of CPU.

| Reading, tt | Seed 10001, old → new | Seed 10002, old → new |
|---|---|---|
| untrimmed, code 32 | −1.9864 → −1.9856 mV | +1.6909 → +1.6910 mV |
| trimmed, 1.8 V, 27 °C | +0.1334 → +0.1345 mV | +0.0173 → +0.0171 mV |
| 1.62 V, −40 °C | +0.1509 → +0.1513 mV | −0.1339 → −0.1340 mV |
| 1.62 V, 85 °C | +0.1624 → +0.1633 mV | +0.0678 → +0.0679 mV |
| 1.98 V, −40 °C | +0.0849 → +0.0849 mV | −0.0193 → −0.0198 mV |
| 1.98 V, 85 °C | +0.1512 → +0.1512 mV | +0.1246 → +0.1246 mV |

## Larger time step rejected

The largest time step was raised from 50 ns to 200 ns in the step and sine decks and in the trim-range sweep, where a reading had moved by at most 2.6 µV between them. It cut the time points per cycle by about 11 % but raised the CPU per cycle from 2.28 to 2.49 s in the step bench and from 2.30 to 2.56 s in the sine bench, and left the trim-range sweep at 2.27 s against 2.29 s, each at tt with three runs on the machine as for the 50 ns runs. The offset readings were not run at 200 ns. Every deck keeps the 50 ns step.

## Step record

The step bench ran 60 cycles before the step and 120 after it and averaged VIN over the last 10 cycles of each part. VIN at the sample instants scatters by about ±6 µV from cycle to cycle, as the time points fall on either side of the instant, and that scatter set the 1.2e-5 gain shift of the rejected shorter record. The bench now runs 30 and 60 cycles, averages VIN over every cycle from the 10th after the step, and fits the level before the step with the pole that the step gives. A free fit of the 30 cycles before the step had read that level 4.6 µV low, because the start-up from VCM settles by only the offset, about 60 µV, which holds no pole of its own. At tt (one run each) the gain went from −0.9999045 to −0.9998973 and the corner from 1983.902 to 1983.868 Hz, for 218 s of CPU against 412 s. The old 181-cycle record read by the new post script gives −0.9998981, so the 7.2e-6 is mostly the old input level. The supply current, now averaged over cycles 0 to 27, went from 43.544 to 43.542 µA, and the offset that the bench prints from −59.8 to −62.8 µV.

## Sine settling

The sine bench now settles 8 cycles instead of 32 before its 128 measured cycles. Refitting the old record (`signoff sim signoff/impscf.toml sine --corner tt_27C_1v80`, 2673c86) from cycles 4, 6, 8, 12, 16 and 24 gave 0.7042950 to 0.7042957 against 0.7042971 from cycle 32, and the new bench read 0.7042950 in 326 s against 372 s of CPU.

## Model gain bench for the S6 fault

The S6 fault reruns the row `model_dc_gain` at every corner, and that row's bench used to be the whole model bench (array, OTA and noise benches, then a 51-cycle transistor step), about 860 s over the three corners. The row now reads the bench `modelgain` (`python3 benches/model.py gain`), which runs the array and OTA benches alone and steps the model on the input samples of an ideal step. At tt it took 78 s against 218 s for the model bench and read the same gain, −0.99996. With the S6 patch applied to a copy of the tree it read −1.36996 at tt (C3 33 % low in the array bench) in 79 s, as the model bench had read −1.370. `model_pole` and `thd_model` stay on the model bench and its transistor step. The main run now runs the array and OTA benches twice at each corner, so the net saving is about 240 s of the 1,720 s that the model bench and its reruns took.

## Start-up ramp

With `rusage everything` on the 100 µs ramp at tt (old deck, vntol 10 µV), ngspice took 88 s for 5,381 time points (1,189 rejected) and 129,550 iterations, and 3,446 of the 4,192 accepted points fell in the first 20 µs, where the supply is below 0.36 V. At ff the same ramp took 134 s for 7,363 points and 181,451 iterations. The bench now sets vntol to 100 µV, which is below reltol's share of every node above 100 mV. Both ramps gave the same start times, final IB, IT, bias supply current and start-up device current to the printed digits at tt, ss and ff, and the whole bench took 34 s against 154 s at tt and 33 s against 168 s at ff.

| Corner | Start after 1 µs ramp | Start after 100 µs ramp | CPU, old → new |
|---|---|---|---|
| tt | 0.5009 µs in both | 0 in both | 154 → 34 s |
| ss | 1.2809 µs (new run) | 0 (new run) | 14 s, new |
| ff | 0.3009 µs in both | 0 in both | 168 → 33 s |

## Time-outs of the benches

A bench's minutes in `signoff/impscf.toml` are now at least twice its longest recorded run: trim 75 (2,116 s in the CI run of commit 59624be), trimrange 55 (1,603 s there), sine 40 (1,199 s), step 30 (776 s), and modelgain 10 (78 s here). The first two reference sweeps of 60 cycles a code were lost to the 30-minute time-out of the copied configuration after 1,800 s each, and were run again with 60 minutes.

## Kicked first record of the search

The first CI run with the corrected search failed the row `trim_search_error` on two of its 15 shortened samples: 166.5 µV at tt, sample 3, and 107.5 µV at ff, sample 6, against 70 µV. On both, the free-pole fit of cycles 30 to 59 before the first decision left 14.8 and 11.4 µV rms, where every other sample left at most 2.2 µV, and its pole came out at 0.95223 and 0.95236 instead of about 0.95248. The first prediction then carried the fit's error, and the correction at code 32 carried it into every later decision. The chain of tt, sample 3, run to 240 cycles at code 32 on the same netlist, showed the cause: at the search tolerance a few cycles of the railed recovery take kicks of 30 to 40 µV (cycles 36, 42 and 70), which decay with the pole. A fit of cycles 90 to 119 predicted the 240th cycle within 0.1 µV on six dies, and a fit with the netlist's capacitor-ratio pole was rejected, because on clean records it missed the 240th cycle by 30 to 38 µV, the recovery's large-signal pole being a little faster than the ratio.

The first fit is now dropped when it leaves more than 5 µV rms. The chain then runs on 30 cycles and the last 30 are fitted again, at most twice, and the closed-loop sample's first run does the same. Clean records are fitted once, as before. With the dies of that CI run (`python3 benches/trim.py` with the run's own header and netlist), tt, sample 3 ran on twice and gave 7.72 µV and code 26, which the accurate readings confirm (code 27 reads +0.2482 mV, above the 0.22 mV threshold), and ff, sample 6 ran on once and gave 9.02 µV, while tt, sample 5 and ff, sample 5 gave the same figures as in the CI run (0.22 and 9.77 µV).

## Spread of the trim DAC's scale

The step of the trim DAC at the channel output is 2·I_unit/gm1 to first order, with I_unit = I_T/18 and I_T = VCM/(4·R_T), while gm1 follows 1/R_B through the constant-gm core. The ratio holds on the nominal die, but over mismatch the whole scale moved. Finding 33 of the design review measured σ 7.7 % at ss, −40 °C, 1.62 V over 200 draws of the follower bench, against the ±11 % that the window of 0.40 to 0.50 mV per step leaves around its centre.

`make scalesensitivity CORNER=...` (`scripts/dac_scale_sensitivity.py`) finds the cause. It runs the follower of impscf_bias and impscf_ota at codes 0 and 63, takes their difference as the scale, and shifts every transistor's threshold and every poly resistor's body and head by plus and minus its own sigma, one part at a time. The sigmas come from the kit's mismatch constants (3.356 mV·µm for nfet_01v8, 5.856 mV·µm for pfet_01v8 with the nfet's geometry terms, 2.06 % and 6.3 % for the body and the head of res_high_po). Each corner runs at its own supply and temperature. The sums are taken in quadrature by block and set beside the spread of 50 mismatch draws (seeds 1 to 50) of the same follower at all 64 codes on the extracted impscf_ota. The steering switches and gates of the DAC are left out, because they carry the unit currents without setting them. The units of one DAC bit, and the diode's 18 units, share nets and sizes, so one unit of each is shifted and its share is counted once per unit.

The channel's offset per volt of follower offset is 1 + C2/C3 plus the stray charge of node b. Against the trimrange rows of the CI run of commit 9d2afbe it is 2.123 at tt, 2.107 at ss and 2.140 at ff, the same for both ranges and the largest step to 0.1 %. The script takes these factors for its predicted ranges and steps.

### Before the change

Sensitivities on the schematic of commit c39a0c5 (`python3 scripts/dac_scale_sensitivity.py --corner CORNER` on that cell, with the script of commit ac9d577). σ is the block's share of the scale's sigma and the last column its part of the variance.

| Block | tt σ | ss σ | ff σ | ss share |
|---|---|---|---|---|
| core pfet mirror (MP1, MP2) | 4.53 % | 6.16 % | 3.63 % | 65 % |
| core nfets (MN1 against MN2) | 2.28 % | 2.99 % | 1.87 % | 15 % |
| IB mirror (MB1, MB2) | 1.68 % | 2.19 % | 1.38 % | 8 % |
| V-to-I pfets (MIT against MD1 to MD4) | 1.72 % | 2.11 % | 1.48 % | 8 % |
| OTA IB diode (XMB, XRB) | 0.95 % | 1.18 % | 0.82 % | 2 % |
| R_B | 0.54 % | 0.55 % | 0.54 % | 0.5 % |
| V-to-I amplifier | 0.39 % | 0.41 % | 0.38 % | 0.3 % |
| OTA tail | 0.36 % | 0.45 % | 0.31 % | 0.3 % |
| R_T, DAC diode, DAC units, rest of the OTA | 0.27 % | 0.28 % | 0.25 % | 0.2 % |
| quadrature sum | 5.75 % | 7.63 % | 4.70 % | |
| 50 draws on the extracted OTA | not run | 6.56 % (−12.6 to +14.4 %) | 4.12 % (−8.4 to +9.1 %) | |

The draws at ss and ff are from the same script with `--extracted` on commit ac9d577. tt was not drawn here. Finding 33 of the design review gives σ 6.1 % over 100 draws at tt. Over the 50 draws the predicted least range was 12.56 mV at ss and 12.10 mV at ff, and the largest step 0.542 mV at ss.

Three devices carried most of it. MP2, the diode of the core's pfet mirror, gave 5.6 % at ss on its own, because it sets both the core's mirror ratio (whose error ε moves the core current by ε/ln 4) and the copy into IB. MP1 gave 2.5 % and MN1 2.7 %. A single 5/2 pfet has a threshold sigma of 1.85 mV. At ss, −40 °C the pfets of the mirror run at a gm/ID of 17.8 V⁻¹ against 11.2 V⁻¹ at ff, so the same threshold error moves their current 1.6 times as much. MN1's threshold sigma (1.30 mV, 1.45 mV against the average of the four MN2 fingers) works against ΔVGS = n·Ut·ln 4, which is 51 mV at ss and 73 mV at ff (from the nfets' gm/ID of 27.0 and 19.0 V⁻¹). Both grow as the die gets slower and colder, so the spread is widest at ss, −40 °C.

### Change

impscf_bias was changed, and impscf_ota and impscf_trimdac were not.

| Part | Before | After | Reason |
|---|---|---|---|
| core diode | 1 finger of 7.5/1 | 3 fingers | averages the diode's threshold |
| core ratioed device | 4 fingers | 28 fingers (ratio 28 : 3) | n·Ut·ln 9.3 across R_B instead of n·Ut·ln 4 |
| R_B | 1 unit | 2 units in parallel | keeps each diode finger at the OTA pair's density |
| core pfet mirror | 1 finger of 5/2 a side | 3 fingers a side, each on 6 units of the R_B segment with its bulk on its source | 1 + gm·R near 5 at ss, −40 °C (0.23 V drop) |
| IB mirror | 2 fingers of 5/2 | 2 of the same degenerated fingers | the same |
| V-to-I pfets | 5 fingers of 8/4 | 5 fingers of 16/2, each on 4 units (VCM/8, 0.11 V) with its bulk on its source | W/L of 8 and the bulk return the gate voltage that the drop takes |
| V-to-I compensation resistor | 1 unit | 3 units in series | stays above 1/gm of the degenerated fingers, about 70 kΩ |

The bulk of each degenerated pfet sits on its own source, so each needs an n-well of its own once the bias is drawn. Without it the body effect of the drop cost the core's ratioed nfets their drain margin at ss, 1.62 V. 28 rather than 30 fingers centres the step: with 30 the nominal mean step at ss fell to 0.440 mV and the least nominal range at ff to 12.89 mV, with 27 they were 0.459 mV and 13.44 mV.

Nominal figures of the follower on the schematic (`blocks.follower_codes` at codes 0, 32 and 63, times the channel factors above), with the headroom from the operating point of every transistor in impscf_bias and impscf_ota at code 32:

| Corner | Range down | Range up | Mean step | Least saturation margin | Follower supply current |
|---|---|---|---|---|---|
| tt | 13.72 mV | 13.46 mV | 0.431 mV | 133 mV (OTA tail) | 48.5 µA (43.1 before) |
| ss | 14.35 mV | 14.17 mV | 0.453 mV | 87 mV (core ratioed nfets) | 36.2 µA (32.0 before) |
| ff | 13.51 mV | 13.24 mV | 0.425 mV | 133 mV (OTA tail) | 63.3 µA (56.9 before) |

The spread of the nominal step over the corners also narrowed, from 1.092 (ss against ff) to 1.066, mostly because the degenerated pfet mirror no longer turns the unequal drain voltages of MP1 and MP2 into a ratio error.

### After the change

Sensitivities on the schematic and draws on the extracted impscf_ota (`make scalesensitivity CORNER=...`, `--draws 50 --seed 1`). The sensitivities ran on commit 5ab9d16 and the draws on commit caa24cc, which writes the V-to-I fingers out flat without changing the circuit. The ss sensitivities ran on a copy of the same cell file.

| Block | tt σ | ss σ | ff σ | ss share |
|---|---|---|---|---|
| OTA IB diode (XMB, XRB) | 0.95 % | 1.16 % | 0.81 % | 34 % |
| core nfets | 0.79 % | 0.98 % | 0.65 % | 24 % |
| V-to-I pfets and their resistors | 0.71 % | 0.77 % | 0.68 % | 15 % |
| core pfet mirror and its resistors | 0.44 % | 0.54 % | 0.37 % | 8 % |
| IB mirror and its resistors | 0.35 % | 0.44 % | 0.30 % | 5 % |
| OTA tail | 0.36 % | 0.44 % | 0.31 % | 5 % |
| V-to-I amplifier | 0.39 % | 0.41 % | 0.38 % | 4 % |
| R_B | 0.37 % | 0.36 % | 0.38 % | 3 % |
| R_T, DAC diode, DAC units, rest of the OTA | 0.26 % | 0.27 % | 0.25 % | 2 % |
| quadrature sum | 1.68 % | 1.99 % | 1.49 % | |
| 50 draws on the extracted OTA | 1.66 % (−3.0 to +3.3 %) | 1.97 % (−3.8 to +3.9 %) | 1.47 % (−2.5 to +2.9 %) | |
| predicted least range over the draws | 13.08 mV | 13.65 mV | 12.93 mV | |
| predicted largest step over the draws | 0.459 mV | 0.488 mV | 0.448 mV | |

The draws agree with the quadrature sums to within 0.03 points at every corner. The least range over the 150 draws is 12.93 mV (ff) and the largest step 0.488 mV (ss), against 12.10 mV and 0.542 mV before. Both trim-range rows hold on every draw, but the largest step at ss does not keep the 0.48 mV that a margin over 50 draws needs. A die's largest step lies 3.6 % above its mean step in the median of the ss draws (up to 6.8 %), because the unit currents mismatch at the carries, and the nominal mean step still spreads by 6.6 % from ss to ff. Moving the centre down trades the ss step against the ff range, which is only 0.43 mV above 12.5 mV.

The OTA's own IB diode (XMB against the seven tail fingers, with its 24 kΩ degeneration) is now the largest part. It sits in the drawn OTA and was left alone.

The rows that the change can move were run once each on the schematic bias with the extracted OTA (`signoff sim signoff/impscf.toml BENCH --corner NAME` on commit caa24cc):

| Bench, corner | Before (CI run of commit 9d2afbe) | After |
|---|---|---|
| `refloop`, ss | 94.9° | 120.2°, FB 1.08 mV below VCM, IT 0.601 µA |
| `startup`, ss, 1 µs and 100 µs ramps | 1.28 and 0 µs | 2.08 and 0 µs, bias supply 10.4 µA |
| `loop1`, ff | 69.2° | 69.4° |
| `noise`, ff | 125.3 µV rms | 124.6 µV rms |
| `trimrange`, ss, nominal die | 14.83 mV down, 14.62 mV up, largest step 0.474 mV | 14.36 mV down, 14.16 mV up, largest step 0.459 mV (commit ae45ab7, the same circuit) |
| `make biascurrents`, IB and IT | 2.228 and 0.644 µA at tt, 1.611 and 0.602 µA at ss, 2.970 and 0.707 µA at ff | 2.274 and 0.644 µA at tt, 1.664 and 0.601 µA at ss, 2.994 and 0.707 µA at ff |

The trim-range bench agrees with the follower's prediction for the nominal die at ss (14.35 and 14.17 mV) to 0.02 mV. `signoff/core.toml` now feeds the OTA gain bench these currents. The OTA gain, the supply-current row and the other corners were not rerun.

### Second change: a larger core

After the first change the least range over the draws (12.93 mV at ff) kept 12.5 mV, but the largest step at ss (0.488 mV) did not keep 0.48 mV. Two things set the gap. The nominal mean step still moves by 6.6 % from ss to ff, and a die's largest step lies up to 7 % above its own mean step because the DAC's units mismatch at the carries. The second change doubles the constant-gm core so that its nfets carry less of the spread, and it moves the centre down by 2 %.

| Part | First change | Second change | Reason |
|---|---|---|---|
| core diode | 3 fingers of 7.5/1 | 6 fingers | averages the diode's threshold over twice the area |
| core ratioed device | 28 fingers (ratio 28 : 3) | 59 fingers (ratio 59 : 6) | centres the step between the ss step and the ff range |
| R_B | 2 units in parallel | 4 units in parallel | keeps each diode finger at the OTA pair's density |
| core pfet mirror | 3 degenerated fingers a side | 6 degenerated fingers a side | keeps each finger's current and drop |

The ratioed fingers keep their bulk on VSS. A bulk on each finger's own source (an isolated p-well) was tried first and widened the corner spread, see the attempts below.

Nominal figures of the follower on the schematic (`blocks.follower_codes` at codes 0, 32 and 63, times the channel factors), with the headroom from the operating point of every transistor in impscf_bias and impscf_ota at code 32 (the start-up devices and the trim DAC left out), on commit f257dce:

| Corner | Range down | Range up | Mean step | Least saturation margin | Follower supply current |
|---|---|---|---|---|---|
| tt | 13.44 mV | 13.18 mV | 0.422 mV | 130 mV (OTA tail) | 56.4 µA (48.5 before) |
| ss | 14.05 mV | 13.87 mV | 0.443 mV | 79 mV (core ratioed nfets) | 42.0 µA (36.2 before) |
| ff | 13.24 mV | 12.97 mV | 0.416 mV | 129 mV (OTA tail) | 73.8 µA (63.3 before) |

The nominal step at ss against ff is 1.065, the same as after the first change (1.066), so the doubled core does not move the corner spread. At ss the next margins are the V-to-I amplifier's output device (91 mV) and the OTA tail (123 mV).

Draws on the extracted impscf_ota with the schematic bias (`python3 scripts/dac_scale_sensitivity.py --corner CORNER --draws 50 --seed 1 --extracted --skip-sensitivity`, run on a copy of the cells whose devices equal those of commit f257dce). Adding devices reorders the kit's mismatch draws, so a seed gives another die than before and only the statistics compare.

| Figure | tt | ss | ff |
|---|---|---|---|
| σ of the scale over the draws | 1.45 % (−3.1 to +2.9 %) | 1.68 % (−3.4 to +3.1 %) | 1.30 % (−2.8 to +2.8 %) |
| least range | 12.75 mV | 13.33 mV | 12.61 mV |
| largest step | 0.456 mV | 0.486 mV | 0.445 mV |

The spread of the scale fell from 1.66, 1.97 and 1.47 % to 1.45, 1.68 and 1.30 %. The least range over the 150 draws is 12.61 mV (ff), 0.11 mV or 0.9 % above 12.5 mV. The largest step is 0.486 mV (ss, seed 17, between codes 47 and 48), 0.006 mV or 1.3 % above 0.48 mV, so the step still misses the margin that 50 draws need. That die's scale is 2.7 % above the mean and its largest step 6.8 % above its own mean step. The median die's largest step lies 3.1 % above its mean step at ss.

The rows that the change can move were run once each on the schematic bias with the extracted OTA (`signoff sim signoff/impscf.toml BENCH --corner NAME` on commit d696c3d):

| Bench, corner | First change | Second change |
|---|---|---|
| `refloop`, ss | 120.2° | 120.8°, FB 1.06 mV below VCM, IT 0.601 µA |
| `startup`, ss, 1 µs and 100 µs ramps | 2.08 and 0 µs, bias supply 10.4 µA | 2.10 and 0 µs, bias supply 15.7 µA |
| `loop1`, ff | 69.4° | 69.9° |
| `noise`, ff | 124.6 µV rms | 124.6 µV rms |
| `trimrange`, ss, nominal die | 14.36 mV down, 14.16 mV up, largest step 0.459 mV | 14.06 mV down, 13.87 mV up, largest step 0.448 mV |
| `make biascurrents`, IB and IT | 2.274 and 0.644 µA at tt, 1.664 and 0.601 µA at ss, 2.994 and 0.707 µA at ff | 2.325 and 0.644 µA at tt, 1.702 and 0.601 µA at ss, 3.061 and 0.707 µA at ff |

`signoff/core.toml` feeds the OTA gain bench these currents. The OTA gain bench, the supply-current row (`step` at tt), the trim-range rows at tt and ff and the sensitivities at tt and ff were not rerun.

### What is left

The sensitivities of the doubled core (413 parts) were started at ss and stopped unfinished after 26 minutes, so the share of each block after the second change is not given. After the first change the OTA's own IB diode (XMB with XRB) carried 34 % of the variance at ss, and it sits in the drawn OTA.

Centring alone cannot close the gap with the present corner spread. Over the draws the ss step's largest value sits 1.097 times the nominal mean step at ss, and the ff range's least value 0.972 times the nominal ff range up. Both hold only if the nominal step at ss is at most 1.061 times the one at ff, against 1.065 now.

A cut of the corner spread that stays in impscf_bias is to put part of R_B in a resistor whose temperature coefficient is above that of res_high_po (1.42e-3/K for res_generic_nd against 0.51e-3/K for the res_high_po body). With R_B as five res_high_po units in parallel in series with a res_generic_nd of 1 by 17 µm, the nominal step is 0.4158 mV at tt, 0.4286 mV at ss and 0.4182 mV at ff (ranges up 12.97, 13.42 and 13.04 mV), so ss against ff falls from 1.065 to 1.025. It was not committed, for three reasons. An estimate from the kit's sheet corners (res_high_po moves by +14 and −15 %, res_generic_nd by ±10 %) and the share of res_generic_nd in R_B (about a fifth) puts two fifths of the gain in the pairing of the high resistor corner with ss and the low one with ff, which a die with fast fets and high resistors would not see. This split was not simulated. The kit gives res_generic_nd no mismatch term, so the draws would not show its own spread. Its sheet resistance varies apart from that of res_high_po, so the step would follow the ratio of the two sheets, which the constant-gm core cancels today. None of it was drawn over mismatch.

### Attempts that did not work

Each was screened on the schematic with the follower at codes 0, 32 and 63 at the three corners, and some with 30 or 40 draws (seeds 1 up) at ss, in copies of the cell that were not committed. The first six rows were tried before the first change, the last three before the second.

| Attempt | Spread at ss | Nominal step, ss against ff | Why it was dropped |
|---|---|---|---|
| core and IB pfets on 4 units each, nothing else | not drawn | 1.086 | step 3 % above the old one at ss, and the core nfets untouched |
| ratio 24 : 3, R_B two units in parallel, pfets on 4 units | σ 3.17 % (30 draws) | 1.067 | V-to-I pfets left at 2.1 % |
| ratio 30 : 3, pfets on 6 units, V-to-I on 4 units, amplifier inputs 2/4, bulks on VDD | σ 1.55 % (30 draws) | 1.081 | core ratioed nfets at 64 mV drain-source voltage and the amplifier's output device at 84 mV, against saturation voltages of 34 and 75 mV at ss |
| as above with pfets on 5 units, the bulks on the sources and amplifier inputs 4/4 | not drawn | 1.060 | amplifier's output device 23 mV from saturation at ss |
| ratio 40 : 2, R_B one unit, two pfet fingers a side on 6 units | σ 1.94 % (40 draws) | 1.060 | the two-finger pfet mirror gave more spread than three fingers |
| ratio 30 : 3 with V-to-I fingers of 16/2 | σ 1.56 % (40 draws), 1.21 % at ff | 1.065 | least nominal range at ff 12.89 mV, too close to 12.5 mV |
| first change with the bulk of every ratioed finger on RS (28 : 3) | not drawn | 1.099 | nominal step 0.381 mV at ss, 16 % below the centre |
| bulk on RS, ratio re-centred to 18 : 3 (12, 14 and 16 : 3 gave 1.093, 1.085 and 1.080) | not drawn | 1.077 | wider corner spread than with the bulk on VSS (1.066) |
| first change re-centred with 29 : 3 or 30 : 3 | not drawn | 1.065 | centring alone leaves the corner spread as it is |

## Gain from the follower's offset to the channel's

The `dacscale` bench reads the trim DAC from operating points of the OTA as a follower, and the channel's output moves by more than the OTA's input offset. With VIN held at VCM, let the summing node VX sit x above VCM and VOUT sit y above it. In phase 1, b joins the summing node, a2 sits at VIN and a3 at VOUT, so the summing node gives C2·x to C2, C3·(x − y) to C3 and Cb·x to the capacitance from b to fixed nets. In phase 2, b returns to VCM, a2 and a3 return to VCM, and those plates empty. CA holds the same charge at the end of every cycle in the steady state, so the charge of phase 1 adds to zero: (C2 + C3 + Cb)·x = C3·y, and

G = y/x = 1 + (C2 + Cb)/C3.

Capacitance from b to VX drops out, because both its plates sit at x in phase 1. S3 opens before S1 and S5, so the charge that S5 leaves on a3 does not reach b, and C3 is the capacitor itself. With an OTA of gain A, the channel's summing node sits at the offset less y/A and the follower reads A/(1 + A) of the offset, which moves the ratio from G to G(1 + 1/A)/(1 + G/A), by about (G − 1)/A, or 1e-4 at the 80.8 dB of the OTA at ss. The bench leaves that term out.

C2 and C3 are the drawn units' capacitance at the first operating point of the bench's own run (the same draw) plus the extracted wiring between their plates, 8.8 fF each. Cb from the extracted wiring is 20.0 fF, most of it (18.5 fF) to VSS. A first version of the bench took Cb from the wiring alone and read the range and the step 1.06 to 1.08 % low against `benches/trimrange.py` on every one of 8 shared draws at ss. The constant ratio points at charge that the netlist does not show: the junctions and overlaps of the four switch devices on b and the part of S3's channel charge that stays on b when S3 opens. The bench reads that share from the array bench's deck with VX held 50 mV below and above VCM and VIN and VOUT at VCM, as the charge per cycle per volt of VX less C2 + C3 + Cb of that deck. It gives 5.65 fF at tt, 5.30 fF at ss and 5.51 fF at ff, and the ratio of the trim-range bench to the wiring-only factor at ss asks for 5.3 fF. A transient of the whole channel's own draw (tt, seed 1, the follower copy with VX held and the clock running, 124 s of CPU) read 5.66 fF.

The share is read with the kit's mismatch switched off. With mismatch the two arrays of that deck draw their own switches and clock generators, and their offset charges differ by more than the share. It scattered from 1.4 to 11.1 fF over 50 draws at ss (VX 10 mV either side of VCM) and from 4.8 to 6.4 fF over three draws (50 mV), while the channel's own ratio held to 1.0106 to 1.0108 on all 8 shared draws.

With this gain the benches agree on the 8 shared draws at ss within 0.03 % of the range and 5.2 µV of the step (`make trimwindow` at commit 316603c, samples as signoff numbers them).

| Sample | dacscale down / up / step (mV) | trimrange down / up / step (mV) | Range difference | Step difference |
|---|---|---|---|---|
| 11 | 11.488 / 11.294 / 0.3844 | 11.488 / 11.294 / 0.3834 | 0.01 % | 1.0 µV |
| 30 | 15.214 / 15.491 / 0.5018 | 15.218 / 15.497 / 0.5014 | 0.03 % | 0.4 µV |
| 31 | 16.305 / 15.595 / 0.5295 | 16.304 / 15.596 / 0.5286 | 0.01 % | 0.9 µV |
| 37 | 19.042 / 18.276 / 0.6128 | 19.040 / 18.276 / 0.6120 | 0.01 % | 0.9 µV |
| 44 | 14.675 / 14.440 / 0.4687 | 14.674 / 14.438 / 0.4688 | 0.01 % | 0.2 µV |
| 46 | 14.368 / 14.168 / 0.4719 | 14.363 / 14.167 / 0.4695 | 0.03 % | 2.4 µV |
| 47 | 13.592 / 13.774 / 0.4621 | 13.592 / 13.774 / 0.4569 | 0.01 % | 5.2 µV |
| 49 | 13.260 / 13.252 / 0.4388 | 13.259 / 13.250 / 0.4392 | 0.01 % | 0.4 µV |

At tt (commit c5bcb07) the benches agree on 8 shared draws within 0.03 % of the range and 5.6 µV of the step (sample 31). At ff they agree within 0.07 % and 3.7 µV on seven of 8 draws. On sample 36 at ff the largest steps differ by 47.7 µV (0.4141 mV against 0.4618 mV from the trim-range bench). There the trim-range bench read code 32, the first code of its sweep, about 21 µV above the line that every other code of that draw follows against the follower's offsets scaled by G (−9 to −15 µV below code 32 and −20 to −21 µV above it, where the other draws stay within a few µV). Its superposed step from code 47 to 48 takes code 32 three times, so the trim-range bench's own step is the one that is off on that draw, and the sweep's first code needs a closer look. `make trimwindow` lists that draw as a disagreement.

## Spread of the DAC's scale over the channel's draws before the change

Over signoff's samples 1 to 50 of `signoff sim crossings/impscf_trimwindow.toml dacscale` (extracted OTA and array, schematic bias and clock generator; commit 316603c at ss, c5bcb07 at tt and ff), the DAC's scale (each draw's span from code 0 to code 63 at the channel output, over the mean span) spreads as follows.

| Corner | Sigma | 1st percentile | 99th percentile | Least range down / up | Largest step |
|---|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 7.12 % | −14.3 % | +18.4 % | 11.555 / 11.296 mV | 0.5381 mV |
| ss, −40 °C, 1.62 V | 9.62 % | −18.5 % | +26.3 % | 11.488 / 11.294 mV | 0.6128 mV |
| ff, 85 °C, 1.98 V | 5.76 % | −11.8 % | +14.3 % | 11.660 / 11.397 mV | 0.5029 mV |

The least range falls on sample 11 and the largest step on sample 37 at every corner, so the same draws set both edges of the window wherever they are read. The spread at ss and tt is wider than the 7.7 % and 6.1 % that the follower deck of the bias and OTA alone gave over 200 and 100 draws. That deck instantiates other instances than the channel, so its draws are not the channel's, and the 1st and 99th percentiles of 50 draws are themselves uncertain by a few percent.

## Second stage off the load's centroid in two rows

Seven fingers a side cannot split evenly over two rows, so a side's rows hold 4 + 3. Two rows give M3 and M4 one centroid when both split alike and the row with 3 sits half a pitch over with a dummy at its centre, and the input pair is drawn that way. The first redraw of the load put M3 and M4 4 + 3 in two such rows and the 16 fingers of M5 8 + 8. Its placement list put M5 0.53 µm above M3 and M4 (0.07 of the row pitch), because M5's rows weigh 1 : 1 and the load's 4 : 3. No split of 16 fingers over two rows matches 4 : 3. The load now has three rows 7.4 µm apart, M3 and M4 with 2, 3 and 2 fingers a row and M5 with 6, 4 and 6, and the middle row sits half a pitch over with a dummy at its centre. The IB mirror's single reference can only sit on the centroid of its 15 neighbours with two dummies inside the row, so the row has 20 slots at a 2.9 µm pitch instead of 18 at 3.2 µm. The inner dummies' shorted gate pads sit on the line of the IB gate bar, the same hazard as in IB shorted to VSS above, so the bar stops either side of them and a met2 bridge joins its two pieces. DRC and LVS of `signoff/core.toml` passed on the first run of this layout.

## Kicked first record of the trim-range sweep

The trim-range sweep starts its session at code 32 from VCM on every plate, so its first record settles only from that start to the die's own offset at code 32. Every later record settles from a code change of at least one step. On mismatch sample 36 at ff_85C_1v98 (extracted impscf_ota and impscf_sc, schematic bias and clock generator, header `.option seed=36` as `signoff sim crossings/impscf_trimwindow.toml dacscale --corner ff_85C_1v98 --samples 50` numbers it), the first record began about 55 µV from its level and fell by only 2 to 3 µV a cycle. At reltol 1e-4 it stood still in cycles 1 and 2 and rose by 0.3 to 0.9 µV at cycles 7, 8 and 12 instead of falling. The fit of cycles 4 to 11 read −0.2281 mV with 1.00 µV rms. Code 31 left 0.84 µV, and the other 12 codes of the sweep left at most 0.13 µV. The step from code 47 to 48 of the superposed table counts code 32 three times, so the bench gave a largest step of 0.4618 mV, against 0.4141 mV from the short bench (dacscale) on the same draw.

The readings of code 32 below show that the first record was wrong and the short bench right. Each comes from the trim window run's own header and netlist, run outside signoff with `benches/trimrange.py` or with a scratch session of `offset.ChannelSession` (one thread, fitted with the netlist's pole 0.9524668). The scratch session reproduced every record of the window run to 0.1 µV.

| Reading of code 32, ff_85C_1v98, sample 36 | Value | Fit rms |
|---|---|---|
| First record of the sweep, cycles 4 to 11, reltol 1e-4 (old bench) | −0.2281 mV | 1.00 µV |
| Same session, read again after code 0, cycles 4 to 11, reltol 1e-4 | −0.2471 mV | 0.13 µV |
| First record at reltol 1e-5, cycles 4 to 11, 12 to 23 and 24 to 35 | −0.2485, −0.2481 and −0.2480 mV | 0.05 µV or less |
| First record run on to 60 cycles at reltol 1e-4, cycles 12 to 59 | −0.2289 mV | 2.07 µV |
| Line of the 12 other codes against the short bench's follower offsets | −0.2464 mV | 2.0 µV |

At reltol 1e-5 the same first record settles smoothly and its 12-cycle windows agree within 0.5 µV, so the kicks come from the time-step control at 1e-4 and not from the circuit. A longer record at 1e-4 does not help. Fitted in windows of 12 cycles, the 60-cycle record read from −0.2382 to −0.2182 mV, and code 32 read for 60 cycles after code 0 took kicks of ±3 µV from its 12th cycle on. Code 33, run for 60 cycles at 1e-4 after code 32, read within 0.08 µV of its 12-cycle reading in every window.

In the 27 trimrange runs of the trim window (tt, ss and ff) and the nominal run at tt, no other first record left more than 0.29 µV rms, and no later record more than 0.36 µV except code 31 of sample 36. That code follows code 63, the largest change of the sweep, and was not looked into further. Read again after code 32 (commit 89edc6f), it left 0.66 µV and moved 4 µV further from the short bench's line, so later records are not read again.

The sweep now fits its first record when the last code is done. If that fit leaves more than 0.5 µV rms, code 32 is read once more for 12 cycles after code 0, where it settles over the change of the sign bit as the other codes do, and the record with the smaller rms is kept. A clean first record costs nothing and the nominal figures do not move. A kicked one costs one record, 7 % of the sweep. `tests/test_offset.py` checks the rule on a first-order chain that starts 40 µV from the level of code 32 and takes kicks of 3 and 2.5 µV at cycles 7 and 8, of either sign. Its first record reads code 32 21 µV off and the step from 47 to 48 64 µV off, and the sweep reads both within 0.5 µV.

| Figure, ff_85C_1v98, sample 36 | Old bench (d92fe21) | New bench (14adf81) | Short bench |
|---|---|---|---|
| Code 32 | −0.2281 mV | −0.2471 mV | |
| Range down | 13.0978 mV | 13.0788 mV | 13.0843 mV |
| Range up | 12.7129 mV | 12.7319 mV | 12.7338 mV |
| Largest step | 0.4618 mV (codes 47 to 48) | 0.4141 mV (codes 33 to 34) | 0.4141 mV |
| Superposition error at code 63 | −87.7 µV | −11.7 µV | |

The old column is the trim window's run (`scripts/trim_window.py`, folder `build/trimwindow/trimrange/ff_85C_1v98_sample_36`). The new column is `python3 benches/trimrange.py` with that folder's header and netlist, 393 s of CPU for 180 cycles. The short bench column is sample 36 of `signoff sim crossings/impscf_trimwindow.toml dacscale --corner ff_85C_1v98 --samples 50`. All three are from the extracted core.

At the nominal corner, `signoff sim signoff/impscf.toml trimrange --corner tt_27C_1v80` (extracted core) gave the same records and figures in a clean checkout of d92fe21 and with the new bench at commits 89edc6f and 14adf81: 14.0009 mV down, 13.7288 mV up and a largest step of 0.4440 mV (codes 0 to 1). Its first record left 0.00 µV rms and was not read again, so the sweep ran the same 168 cycles. The runs took 377 s of CPU with the old bench and 418 s and 393 s with the new one, while other runs shared the machine.

## Short bench on a false operating point

With the 59 : 6 core written out finger by finger, sample 38 of `signoff sim crossings/impscf_trimwindow.toml dacscale --corner tt_27C_1v80 --samples 100` printed a largest step of 10.537 mV. Its follower offset at code 8 read −0.184 mV, about the offset at code 32, where codes 4 and 16 read −5.739 and −3.372 mV. Printing the bias nodes at each operating point of that draw's own deck showed the bias core, the V-to-I gate and FB at the same voltages at code 8 as at code 32, and only IT, the gate line of the DAC's units, at 0.381 V instead of 0.554 V, so the DAC moved the output by a tenth of its due. Every operating point after an alter starts afresh with gmin stepping, and this one settled there. A `.nodeset` of IT at the level of code 32 gave −4.950 mV at code 8 and left every other code within 1e-12 V. The bench now prints IT at every code, runs the draw again with that nodeset when a code's IT lies more than 20 mV from code 32's, and fails if the second run does not hold it either (`tests/test_dacscale.py`). Rerun through `benches/dacscale.py` with that sample's header and netlist, the draw read a largest step of 0.4306 mV.

## Core written as multi-finger instances

The first bias change wrote the constant-gm core as 65 separate 7.5/1 nfets, which added that many device models to every channel bench. `signoff sim signoff/impscf.toml step --corner tt_27C_1v80`, run three at once on one machine, took 212.5 CPU seconds on commit c39a0c5, 253.3 s with the 59 : 6 core finger by finger (commit 67120a7) and 222.6 s with each side of the core as one instance (commit 83acec1) with nf = 6 and nf = 59 of the same fingers (w = 45 and 442.5 µm, l = 1 µm). The kit's model takes its threshold mismatch over the whole width (σ ∝ 1/√(W·L)), so one draw of the wide instance has the spread of the fingers' average, and the per-finger width keeps both sides in the bin of the OTA pair's fingers. The nominal short bench (`signoff sim signoff/impscf.toml dacscale --samples 0`) read the same range and step at tt to 1e-5 and moved them by −0.12 % at ss and +0.08 % at ff, where the kit scales the corner's threshold shift with the width. The layout will still draw 6 and 59 fingers.

## Trim window on the changed bias

`make trimwindow` on commit 5c978c6 ran the short bench on 100 of the channel's own draws at each corner and the trim-range bench on 8 of them (figures in the README, Trim window over mismatch). The spread of the DAC's scale is 1.50, 1.75 and 1.35 % σ at tt, ss and ff, against 7.12, 9.62 and 5.76 % before the change. The least range is 12.676 mV (tt), 13.255 mV (ss) and 12.529 mV (ff), so the 12.5 mV margin holds at every corner. The largest step is 0.466 mV at tt and 0.452 mV at ff, and 0.5028 mV at ss on sample 10, with 9 of the 100 ss draws above 0.48 mV.

The largest step is no longer set by the scale. Over the ss draws a die's largest step lies 3.5 % above its own mean step on average and 11.5 % on the worst, and on 8 of the 9 draws above 0.48 mV it falls between codes 47 and 48. There the 16 units of bit 4 replace the 15 of bits 0 to 3, so the step is one unit plus the mismatch of 31 units. From the follower offsets of the 100 ss draws that carry has a σ of 3.4 % of a step on either side of code 32, with a worst of +11.6 % on the upper side, which is what `make dacunit`'s 0.57 % a unit gives (√31 · 0.57 % = 3.2 %). The nominal step is also 6.5 % larger at ss than at ff, which the bias changes did not move (1.066 after the first, 1.065 after the second). Both margins need about 9 % above the nominal step at ss and 3 % below the nominal range at ff, and the carry alone needs 2.5 σ, 8.5 %, over 100 draws.

Three changes of the bias are recorded above (the first change, the bulk of the ratioed fingers on its source, and the doubled core), and centring cannot trade the ss step against the ff range, whose margin is 29 µV. The next step lies in the drawn DAC of impscf_ota: the upper bits thermometer-coded, so that the largest carry is 8 units against 7 (σ √15 · 0.57 % = 2.2 %), or every unit of four times the area (half the σ). Both change the DAC array and its logic in the OTA's layout. The row `trim_step_mismatch` stood in `signoff/pending` until the draws of the drawn cells met it, and the step margin still stands there.

## CI run on the changed bias

The CI run of commit be24c30 failed two rows that had passed on the old bias, both on numerical kicks of the transient at its tolerance. At ff the trim-range sweep's last record, code 0, left 3.70 µV rms where every other code left at most 0.32 µV, and its reading lay about 50 µV below the line of codes 1 and 2, so the superposed step from code 15 to 16 came out 0.558 mV against the short bench's nominal 0.419 mV. The re-read of the sweep covers the first record only (Kicked first record of the trim-range sweep), and a re-read of the last code straight after itself would run on without a code change, which did not help the first record either. At tt, sample 3, the search's first record left 14.9 µV rms over cycles 30 to 59 and 30.7 µV after a run-on, so the first decision's correction of +22.9 µV stood for a kicked fit and the search ended 126 µV from the accurate reading at its chosen code. The trim-range sweep now reads again the two worst records whose fit leaves more than 0.5 µV rms, after the last code, and steps to the neighbouring code first when the kicked code is the last one, so that every re-read settles from a code change; the cleaner record is kept (`tests/test_offset.py`). With it, `signoff sim signoff/impscf.toml trimrange --corner ff_85C_1v98` read code 0 again after code 1 (0.01 µV rms) and gave 13.1996 and 12.9892 mV and a largest step of 0.4205 mV, against the nominal short bench's 0.4190 mV, and the run at tt read every code once and gave the CI run's figures to the last digit (13.4415, 13.1829 and 0.4340 mV). The search still needed a first decision that survives a kicked record (Search on a record kicked through its run-ons).

## Search on a record kicked through its run-ons

In the CI run of commit 6727d35, tt, sample 3 failed `trim_search_error` again with 126.4 µV. Its first record left 14.9, 30.7 and 14.5 µV rms over cycles 30 to 59, 60 to 89 and 90 to 119, so both run-ons ended on a kicked fit, whose free pole of 0.94894 also set every later decision's prediction. A chain of the same die at code 32, recorded for 250 cycles at the search tolerance, showed kicks on single cycles from 34 to 104 and a clean settling from cycle 108 with a ratio of 0.95248 from cycle to cycle. The value at cycle 240 was +1.0632 mV. Least-squares fits with the array's pole (0.9524623) over the three windows predicted +0.950, +0.816 and +1.024 mV, and free-pole fits +1.252, +0.447 and +1.012 mV. A kick that decays with the pole changes only the value that the pair of cycles spanning it predicts, so the median over the pairs of a window predicted +1.0753, +1.0681 and +1.0637 mV.

A first record that is still kicked after the second run-on is now read by that median with the array's pole, and the later decisions use the array's pole as well. Clean records and records cleaned by a run-on are fitted as before, because on clean records the capacitor-ratio pole missed the 240th cycle by 30 to 38 µV (Kicked first record of the search). On the CI run's netlist and header, `python3 benches/trim.py` run as signoff runs it gave a first prediction of +1.0637 mV (0.19 µV median deviation over the pairs), a correction of −64.0 µV and code 29, whose accurate reading is −0.1416 mV, with a search error of 1.9 µV (at code 30 the search read 5.2 µV off). The test `test_record_kicked_to_the_end_is_read_by_the_pairs_median` in `tests/test_offset.py` plants kicks every seven cycles up to cycle 110.

## Riser spacing in the drawn bias

The first drawing of impscf_bias put the RS riser of the nfet core at x = 35.5 µm, 0.1 µm from the met3 riser that takes a pfet drain down to the channel, and Magic's DRC flagged met3.2. The core's risers now sit at x = 32.5, 33.5 and 34.5 µm, between the pfet columns' risers, which fall at 3.2 µm plus multiples of the 5.4 µm pitch.

## Via3 grid of the 10 µm start-up capacitor

The via3 grid was sized by rounding the number of vias that fit, as for the 6.92 µm units of impscf_sc. On the 10 µm plate that rounded up and left the last via 0.045 µm inside the met4 top plate, and Magic's DRC reported met4.3 at the corners. The count is now rounded down.

## GATE left in two pieces

LVS of impscf_bias first found GATE split in two. RM's first unit reaches GATE on a met2 line under the row at y = 2.5 µm, and the amplifier's GATE riser started above that line. The riser now starts at the line.

## Implant gaps in the resistor arrays

Each res_high_po unit from Magic's procedure carries its own p+ implant, 0.57 µm wide, so units at a 0.9 µm pitch leave 0.33 µm gaps against the 0.38 µm of psdm.1. KLayout's deck reported 147 of them and Magic's full rules none. One implant rectangle now covers each array.

## Start-up bench on the extracted bias

The start-up bench read the drain current of MS1 through `@m.xbias.xcore.xms1...`, which exists only in the schematic. With impscf_bias extracted, `signoff sim CONFIG startup --corner tt_27C_1v80` read that measure as exactly 0 and left `reference_startup` unmeasured. The bench now reads KICK (`v(xbias.xcore.kick)`, which signoff maps onto the extracted net) and prints it at the end of the run as `kick_final_mv`, near zero once the start-up devices are off. With every cell extracted it gave a start of 0.961 µs after the 1 µs ramp and 0 µs after the 100 µs ramp at tt, with IB 2.3252 µA and IT 0.64404 µA (`signoff sim signoff/impscf.toml startup --corner tt_27C_1v80`, commit 8f193a3).

## Met2 notch at the clock input

The first drawing of impscf_clkgen failed DRC on met2 spacing (m2.2 in KLayout, met2.2 in Magic) at two points beside the axis. CLK rises on met3 at x = 0 and lands on its track through a 0.4 µm via pad, and the first inverter's gate contact, 0.4 µm away on the same track, has a 0.32 µm pad. The two pads and the 0.3 µm track left a 0.04 µm notch of the same net between them. One 0.4 µm met2 rectangle now covers both pads.

## Wire loads in the top netlist

The first LVS of the macro refused the schematic, because `cells/impscf.spice` held the 13 estimated wire capacitors of the top level and ideal elements can't be drawn. The capacitors moved to `cells/impscf_wires.spice`, a subcircuit that only the channel's testbenches include, and their values now come from the macro's extraction (README, Wire loads).

## Floorplan of the macro

The first floorplan put the bias beside the OTA and left about 40 % of the macro's 394.0 × 281.4 µm empty, because it was set before the bias and the clock generator were drawn. The bias now sits over the left of the OTA, above the supply rails, and the macro measures 265.2 × 293.4 µm. The array moved right to make room, so its VX port stands 37 µm right of INN. VX runs across the channel on met4 above the rails, where no other wire runs on met4, and then drops onto INN. The two VSS guards follow it on both sides at 1.8 µm along the whole met4 run and are tied to the VSS rail, and VX carries 11.43 fF of wire instead of 6.85 fF. IT and IB come down a lane between the bias and the array, which crosses the met4 wire that takes TRIM4 to the left edge, so both drop to met3 at that crossing (3.4 and 5.2 µm). In the first floorplan IT crossed the OTA on met4 and dipped to met3 under the OTA's IB decoupling lane, and both met3 pieces ended on their centre lines, so the corner where they met was narrower than 0.3 µm. KLayout (m3.1) and Magic (met3.1) each flagged it, and the pieces were run half a width past the corner.

## Model bench stopped on the wire loads

After the wire loads moved, the model bench stopped with `KeyError: 'wires'`. The noise bench's deck template gained an include of the wire loads, but the model fills the same template from `impscf/blocks.py` with its own arguments, and those lacked the new one. The noise bench now keeps the file's path as a constant, and both callers pass it.

## Peaking limit of the phase-1 loop

In phase 1 the OTA closes its loop through CA and C3, with C2 on VX. With the OTA's dominant pole and one more pole p2, the loop gain is L(s) = ωt / (s (1 + s/p2)), where ωt is the loop's unity-gain frequency without p2. The closed loop from VCM to VOUT is then

    H(s) = (1/β) / (1 + s/ωt + s²/(ωt p2)),   ωn² = ωt p2,   ζ = ½ √(p2/ωt)

At the crossover ωc, where |L| = 1, the phase margin φm gives ωc/p2 = tan(90° − φm) = cot φm. Putting that into |L(jωc)| = 1 gives ωt/p2 = cos φm / sin² φm, so

    ζ² = sin² φm / (4 cos φm)

A second-order low-pass peaks over its DC gain by Mp = 1 / (2ζ √(1 − ζ²)) while ζ < 1/√2, and not at all above.

| Phase margin | ζ | Peaking |
|---|---|---|
| 40° | 0.367 | 3.31 dB |
| 45° | 0.420 | 2.35 dB |
| 50° | 0.478 | 1.52 dB |
| 55° | 0.541 | 0.82 dB |
| 60° | 0.612 | 0.28 dB |
| 65.5° and more | 0.707 and more | none |

The specification's 60° therefore sets the row `phase1_peaking` at 0.28 dB. The peaking is read against the gain at 1 kHz, where the closed loop is flat and the bench's 1 GH DC path from VOUT to VX is an open circuit. The row cannot tell 70° from 80°, because neither peaks. It catches a loop that has lost its margin: with the nulling resistor at a quarter of its length (`loop1` 39.97° at tt) the extracted macro peaks by 4.07 dB at tt, against 3.31 dB for a two-pole loop of 40°, because the zero that the short resistor leaves adds its own phase lag.

## Cost of the extracted bias

Magic extracts every finger of the bias's constant-gm core as a device of its own, 65 of them and 11 shorted dummies, where the schematic writes each side as one multi-finger instance (Core written as multi-finger instances). Side by side on one machine, three runs at once on commit 8a2bc8f with the clock generator from its schematic, `signoff sim CONFIG step --corner tt_27C_1v80` took 230.2 s of user CPU with the schematic bias, 268.8 s with Magic's extraction of it (+16.8 %) and 242.0 s with the same extraction after `scripts/merge_fingers.py` (+5.1 %). The script joins MOS fingers that share their gate, bulk and pair of source and drain nets into one instance with nf and the summed width and junction areas, drops every device whose terminals are all one net, and keeps every parasitic capacitor. On the bias it merged 63 fingers and dropped 43 shorted devices, and the merged core reads the schematic's widths and junction areas to the digit (w = 442.5 and 45 µm, ad = 128.325 and 13.05 µm²). signoff takes the merged netlist through `extracted` in `signoff/impscf.toml`; `signoff help drawn` states that such a netlist must match the schematic and hold at least half of Magic's capacitance. The three runs gave the same figures within the bench's scatter: gain −0.9999, −0.99991 and −0.9999, offset −60.7, −62.6 and −63.1 µV, supply current 56.86, 56.86 and 56.855 µA. `make gds` extracts the bias and writes the merged netlist, so a fault that rebuilds the layout rebuilds it too.

## Supply current averaged on a grid

The step bench's supply current was the mean of the supply current interpolated onto 400 points a clock cycle. The current's spikes at the clock edges last under a nanosecond, against a grid step of 9.8 ns, so the grid caught them unevenly. When the phase loads moved from the 20 fF estimate to the macro's extraction, the printed `idd_ua` rose by 0.26 µA while the exact mean over the same 28 cycles fell by 0.075 µA. The mean is now integrated over the simulator's own time points within the window. `test_average_counts_a_spike_between_grid_points` in `tests/test_measure.py` puts a 1 ns spike of 1 mA in each cycle, which the grid missed (10.000 µA against 10.253 µA).

## Numerical kicks with the extracted bias

With every cell extracted, the trim-range sweep at reltol 1e-4 reads again two or three kicked records a run at tt and ss, where the sweep with the schematic bias left every record within 0.15 µV rms (CI run of commit 366316b). On mismatch draw 48 at tt its largest step came out 0.5177 mV against the short bench's 0.4467 mV, and six of eight draws differed by more than 10 µV of step (`scripts/trim_window.py` on commit 8f193a3, stopped after tt). A chain of that die held at code 16 for 80 cycles showed why. The value that each pair of neighbouring cycles predicts fell on one of two levels, −9.185 and −9.236 mV, in no fixed order, which is about 2.4 µV of VOUT from cycle to cycle. At code 0 the same chain held within 0.1 µV. Every estimator of the final value (least squares with the array's pole, the pairs' median and the pairs' mean) gave the same largest step for that draw (0.518 to 0.523 mV), so the readings themselves carry the bias, and a longer or more robust fit would not remove it.

The cause lies in the bias's netlist and not in its devices. Chains of 60 cycles at code 0 and code 16 were run on variants of the same channel (`offset.ChannelSession` at reltol 1e-4, 27 °C, 1.8 V). The spread of the pairs' predictions at code 16 was 0.01 µV with the schematic bias, and 62 to 100 µV at nominal with Magic's extraction, with its fingers merged, with its 454 wiring capacitors taken out, with every MOS written source to bulk as the schematic writes it, and with its poly resistors on the kit's generic model instead of the fixed-width one that Magic names. The extracted devices match the schematic's one for one, so the likeliest remaining difference is the flat order of nodes and devices, which can change ngspice's time-step pattern; that was not tested. The dacscale bench runs operating points and is not affected. At nominal the trim-range sweep's largest step was 9.7 µV over the short bench's at tt and 7.6 µV at ss, and 0.5 µV at ff, where the records stayed clean (`signoff sim signoff/impscf.toml trimrange` on commit 8f193a3 with the bias's resistors renamed, and `signoff sim crossings/impscf_trimwindow.toml dacscale --samples 0`). The channel benches keep the extracted bias, as signoff's layout key requires, and the trim window's agreement between the two benches is read with this in mind (README, Trim window over mismatch).


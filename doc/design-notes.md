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

Met3 within 1.34 µm of a MIM that is not its own plate breaks capm.11, so met3 bridges between plates failed and the 31.2 µm pitch left one plate 1.04 µm from its neighbour. No met3 now joins two plates, and the pitch is 31.6 µm. The 40 µm DAC units put n-diffusion more than 15 µm from a substrate tap (LU.2), so a tap runs between every two DAC rows and a second one between the mirror row and the input pair. The generator's implants on 5 µm fingers at a 3.2 µm pitch left 0.37 µm gaps against the 0.38 µm rule, so one implant rectangle now covers each row. In impscf_sc the widened local-interconnect pads on the switches' 0.17 µm tie rings broke li.3, and the wide met3 shield needed 0.5 µm of clearance (m3.3c and m3.3d). Every one of these was found by the DRC of `signoff/core.toml`.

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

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

`make injection` reads the channel offset at code 32 at 1.62, 1.8 and 1.98 V for every process at −40, 27 and 85 °C. The change from 1.8 V stays within 0.12 mV at tt and within 0.28 mV at ss, but at ff, −40 °C the offset is −0.03, −0.23 and +0.22 mV at the three supplies, a change of 0.44 mV against the 0.2 mV budget of impscf_sc. The reading is not monotonic in supply, which points at the clock edges or the switch overlap at that crossing more than at the channel charge of the summing-node switches. This is open. The trimmed-offset row holds the die over supply and temperature at its own corner, so the trim bench at ff shows what the change costs against the 1.0 mV limit.

## Looser time-step control rejected

To cut the cost of the trim bench, the offset decks were tried with `.options trtol=20`, which ran about a third faster. At 1.98 V and −40 °C the held readings then jittered by ±20 µV from cycle to cycle, so the settling fit found a pole of 0.92 to 0.94 instead of 20/21, and the readings sat up to 22 µV away from those of the default tolerance. The default tolerance gives a clean geometric settling at the same point, so the decks keep it and use only the KLU solver, whose samples matched the default solver's to better than 1 nV. The trim bench therefore costs about 1200 clock periods a sample at full accuracy.

## Time step of the offset readings

The first trim runs at ff read a trimmed offset of 1.05 mV at 1.62 V, −40 °C on one sample, where the settling fit had run to its pole bound of 0.999. At that point the channel's samples scattered by ±10 µV from cycle to cycle and the clock edges moved by up to 2.7 ns from one period to the next, although the clock bench (0.5 ns step) gives a 5.9 ns gap there. The cause is the 50 ns largest time step of the reading decks, which lets the delayed phase edges fall at slightly different places each period. The same reading gave −0.04, −0.15, −0.17 and −0.24 mV at 50, 20, 10 and 5 ns, and −0.40 mV with gear integration at 50 ns, so gear is not a cure. Two changes were made. The fixed readings now run at a 10 ns largest step, and every reading is extrapolated with the capacitor-ratio pole of 20/21 instead of a free pole, which the scatter had pulled away. The chained trim decisions at 27 °C and 1.8 V run at 20 ns, where the readings at 50 and 10 ns differ by 14 to 18 µV at all three process corners. The 10 ns readings still sit up to 70 µV from the 5 ns ones at ff, −40 °C, 1.62 V, and that error is carried in the trimmed-offset figures.

At ff, 1.98 V, −40 °C the second mismatch sample reads −0.90 mV at 50 ns and −0.92 mV at 10 ns after a trim that left −0.22 mV at 27 °C. The offset shift of −0.7 mV with temperature and supply at ff is much larger than at tt or ss and is open.

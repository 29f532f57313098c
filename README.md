# impscf

impscf is the battery-voltage filter channel of a fuel gauge on SKY130. It is a single-ended, parasitic-insensitive switched-capacitor damped integrator that gives a first-order low-pass with a gain of −1 around the 0.9 V common mode and a 2.0 kHz corner at a 256 kHz clock. A 6-bit current trim in the OTA's first stage cancels the offset, and a production tester sets it by successive approximation.

With C2 = C3 = 200 fF and CA = 4 pF the transfer function is H(z) = −C2/(CA(1 − z⁻¹) + C3), so the DC gain is −C2/C3 and the pole sits at z = 20/21 (1.988 kHz). Gain and corner rest on capacitor ratios and the clock alone.

## Block diagram

```
                 +----------- impscf_sc -----------+      +--- impscf_ota ---+
    VIN --10k----| C2 samples VIN (S1, S2)         |--VX--| -                |
    VCM ---------| C3 damps CA (S5, S6)            |      | +  (VCM)     OUT |--+-- VOUT -- 2 pF
                 | b to VX or VCM (S3, S4)         |      +----^------^------+  |
                 +----------------^----------------+           |      |         |
    CLK -- impscf_clkgen -- phi1 phi1d phi2 phi2d and complements |   |         |
    VDD -- impscf_bias ---- IB (constant gm) ------------------+      |         |
                       +--- IT = VCM/R_T -- impscf_trimdac -----------+ TRIM[5:0]
    VOUT returns to impscf_sc through S5 and CA.
```

| Cell | File | Contents |
|---|---|---|
| impscf_bias | `cells/impscf_bias.spice` | constant-gm β-multiplier (ratio 59 : 6) with degenerated pfet mirrors, start-up that draws nothing once started, degenerated V-to-I converter for I_T |
| impscf_ota | `cells/impscf_ota.spice` | two-stage Miller OTA with nulling resistor, nfet_01v8 input pair, degenerated IB mirror with 10 pF decoupling |
| impscf_trimdac | `cells/impscf_trimdac.spice` | 6-bit sign-magnitude current DAC, code 32 is exactly zero, unselected units dumped |
| impscf_sc | `cells/impscf_sc.spice` | six low-threshold transmission gates and the cap_mim_m3_1 array of 100 fF units |
| impscf_clkgen | `cells/impscf_clkgen.spice` | non-overlapping generator for φ1, φ1d, φ2, φ2d and complements |
| impscf | `cells/impscf.spice` | top netlist, with estimated wire loads on the nets between blocks |

impscf_ota (with its DAC) and impscf_sc are drawn, and every bench of the channel simulates their extraction. impscf_bias and impscf_clkgen stay schematic.

## Layout

`layout/impscf_ota.py` and `layout/impscf_sc.py` write `build/gds/impscf_ota.gds` and `build/gds/impscf_sc.gds` with gdstk. The transistors and MIM units come from Magic's SKY130 device procedures, run at build time, and every placement and wire is written out by coordinates in the script.

| Cell | Size | Arrangement |
|---|---|---|
| impscf_ota | 260 × 157 µm (40,685 µm²) | input pair in two rows left of the X and D spines, 4 + 4 fingers over 3 + 3, the lower row half a pitch over with a dummy at its centre and both rows with end dummies; IB mirror in one row at a 2.9 µm pitch with its reference at the centroid of the tail and sink fingers, two inner dummies and the degeneration resistors below; pfet load and second stage in three rows (M3 and M4 2, 3 and 2 fingers a row, M5 6, 4 and 6), the middle row half a pitch over with a dummy at its centre; DAC array of 13 × 4 units (18 reference, 32 bit units, extra unit, dummies) with a dummy ring; the ten MIM units of CB and CC over the DAC |
| impscf_sc | 103.4 × 92.0 µm (9,519 µm²) | 8 × 10 MIM grid, C2 and C3 as a mirrored quad at the centre inside a grounded ring, CA's 40 units around it, spares on VCM, dummy ring on VSS, one switch row under a grounded met3 shield with S3 and S4 drawn as mirror images |

Each layout script also writes a placement list beside its GDS (`build/gds/impscf_ota.placement.json` and `build/gds/impscf_sc.placement.json`). It names every matched group of the cell and gives the position of each finger or unit of each member. `tests/test_centroids.py` reads both lists and fails if the centroids of two members of a group lie more than 0.01 of the group's pitch apart in x or in y, if a group or a member is missing or empty, if a list holds a group that the schematic does not match, or if a member's finger count differs from the schematic. It also checks that every listed slot is a device placed in the GDS. The bound is 0.01 of a pitch because rounding to the grid gives less than 0.002 and the one-row pair was 0.14 apart. On commit e54c4d8 every group lies 0.0000 of a pitch apart (`make gds`, then `make pytest`). The test keeps the slots of the one-row layout of commit c39a0c5 (`tests/cases/layout/impscf_ota_one_row.placement.json`) and must refuse them: its pair is 1/7 of a pitch apart, its load mirror 1/7 of the row pitch, and its tail 4/7 of a pitch off the IB reference. You can run the test alone with `python3 -m pytest -q tests/test_centroids.py` after `make gds`.

| Cell | Group | Members | Checked |
|---|---|---|---|
| impscf_ota | pair | M1 (7 fingers), M2 (7 fingers) | yes |
| impscf_ota | load | M3 (7 fingers), M4 (7 fingers), M5 (16 fingers) | yes |
| impscf_ota | mirror | MB (1 finger), MT (7 fingers), M6 (8 fingers) | yes |
| impscf_ota | dac | reference diode (18 units), bits 1 to 4 (2, 4, 8 and 16 units), bit 0 with the extra unit | yes |
| impscf_sc | quad | C2 (2 units), C3 (2 units) | yes |
| impscf_sc | integrator | CA (40 units), C3 (2 units) | yes |
| impscf_sc | S3 and S4, S1 and S5, S2 and S6 | matched as copies for their charge, drawn side by side as mirror images | no |

Bit 0 and the extra unit are one unit each, so neither can sit on the array's centre. They are placed half a column (21 µm) either side of it and checked as one member. Each degeneration resistor of the IB mirror lies under its own finger, so the resistors share the fingers' centroids and are not listed apart.

![impscf_ota layout](doc/img/impscf_ota_layout.png)

![impscf_sc layout](doc/img/impscf_sc_layout.png)

`signoff/core.toml` judges the two cells on their own: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, C-only extraction, and one bench on each cell fed by bench sources. These rows are the project's own and are not locked. The figures are from `signoff run signoff/core.toml` in the CI run of commit b8415c0, which passed DRC, LVS and extraction with every row met (SIGNOFF PASS core). The redrawn impscf_ota passed the same configuration on commit e54c4d8 (SIGNOFF PASS core, both planted layout faults caught by LVS), with the OTA gain at 86.63, 80.81 and 87.64 dB at tt, ss and ff, as before. Both planted layout faults were caught there by LVS: the VX strap left off one CA unit by LVS of impscf_sc, and a met1 strap that shorts the nulling resistor by LVS of impscf_ota. The OTA gain bench feeds impscf_ota the IB and IT that impscf_bias gives it at each corner (`make biascurrents`) and reads the gain at OUT = 0.45, 0.9 and 1.35 V. The least of the three binds, and it fell at 1.35 V at tt and ss and at 0.45 V at ff.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| OTA open-loop gain at 1 Hz, 2 pF on OUT and 4 pF to INN, least over OUT = 0.45, 0.9 and 1.35 V (`ota_gain`) | ≥ 70 dB | 86.63 | 80.81 | 87.64 | extracted |
| C2/C3 error (`sc_ratio`) | within ±0.1 % | +0.024 | +0.021 | +0.028 | extracted |
| CA/(20 C3) error (`sc_ratio`) | within ±0.5 % | +0.193 | +0.170 | +0.222 | extracted |

The extraction adds about 4.4 fF of edge capacitance to every MIM unit and a few tens of fF of wiring to each node. Ratios hold, because C2, C3 and CA all grow alike. The coupling onto node b is 8.8094 fF from a2 and 8.8101 fF from a3, and 29.84 aF from P1B against 29.76 aF from P2B.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V |
| VIN | input | 0.5 to 1.3 V |
| VCM | input | 0.9 V, gates and switched capacitors only |
| VOUT | output | VCM − (VIN − VCM), valid at the end of φ1, 2 pF load |
| CLK | input | 256 kHz, 50 % duty, 0 to VDD |
| TRIM[5:0] | input | static, 0 to VDD; code 32 is zero trim and a higher code raises VOUT |

## Results

The circuit changed after the run below: impscf_bias got its larger constant-gm core and degenerated mirrors, and impscf_ota was redrawn common-centroid (see Trim window over mismatch). The CI run of that circuit, commit be24c30 (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-25), passed `signoff/core.toml` and failed `signoff/impscf.toml` on three rows and one fault. `trim_step` read 0.558 mV at ff, because the trim-range sweep's last record (code 0) took a numerical kick and its fit left 3.70 µV rms, where the nominal short bench reads 0.419 mV. The sweep now reads such a record again after a code change and read 0.4205 mV there in a `signoff sim` run. `trim_search_error` read 126.4 µV on sample 3 at tt, whose first search record stayed kicked after two run-ons (30.7 µV rms). `trim_step_mismatch` read 0.5028 mV on sample 10 at ss, as `make trimwindow` found, and stands in `signoff/pending`. The planted fault of the quarter-length nulling resistor did not apply to the redrawn layout script and has since been written against it (caught at 39.97° by `signoff sim signoff/impscf.toml loop1 --corner tt_27C_1v80` with the patch applied). Every other row was met. The CI run of commit 6727d35 (the same way, 2026-12-25) then failed only `trim_search_error` at 126.38 µV on that sample, with every planted fault caught. The search now reads a first record that stays kicked through both run-ons by the median of its cycle pairs (see Production trim), and the CI run of commit 366316b (the same way, 2026-12-26) was green: SIGNOFF PASS core, and SIGNOFF OPEN impscf with 26 of 27 rows met, every planted fault caught and `trim_step_mismatch` open as `signoff/pending` lists it. That run shared the machine with three layout builds (load average 10 to 11 on 8 cores), so its wall time of 2476 s and its bench seconds (17,426 s, against 11,239 s in the run of commit 6727d35 on the same benches) are not cost figures. The table below is still that of the earlier circuit.

Every figure below comes from the CI run of commit 9d2afbe (`.ci/run` on a clean clone with an empty HOME, 2026-12-25, 8 cores, green in 1647 s: SIGNOFF PASS core and SIGNOFF PASS impscf with all 20 locked rows and the project's own rows met, and the five planted faults caught), at the locked corners tt (27 °C, 1.8 V), ss (−40 °C, 1.62 V, high R and C) and ff (85 °C, 1.98 V, low R and C). "Extracted core" means that impscf_ota and impscf_sc were simulated from their C-only extraction and impscf_bias and impscf_clkgen from their schematics, which stay undrawn as the architecture's Layout section sets out. signoff's own table calls these runs "schematic", because it names a run after its least-drawn netlist.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| DC gain (step) | −1.005 to −0.995 V/V | −0.99990 | −0.99989 | −0.99998 | extracted core, `step` |
| Corner frequency (step pole) | 1900 to 2100 Hz | 1983.87 | 1984.44 | 1983.26 | extracted core, `step` |
| 2 kHz gain, typical row and every corner | 0.685 to 0.728 V/V | 0.70430 | 0.70438 | 0.70417 | extracted core, `sine` |
| Supply current, typical | ≤ 150 µA | 43.54 | | | extracted core, `step` |
| Offset before trim, 6 samples | reported | −1.415 to +3.230 mV | −1.466 to +3.246 mV | −1.407 to +3.248 mV | extracted core, `trim` |
| Offset after trim, largest over 1.62 to 1.98 V and −40 to 85 °C, 6 samples | ≤ 1.0 mV | 0.220 | 0.277 | 0.251 | extracted core, `trim` |
| Trim search against the accurate reading at the chosen code, 6 samples, the project's own row | ≤ 70 µV | 11.0 | 7.3 | 22.4 | extracted core, `trim` |
| Trim range down (code 32 to 0) | ≥ 12 mV | 14.00 | 14.83 | 13.62 | extracted core, `trimrange` |
| Trim range up (code 32 to 63) | ≥ 12 mV | 13.73 | 14.62 | 13.35 | extracted core, `trimrange` |
| Largest trim step | ≤ 0.5 mV | 0.444 | 0.474 | 0.432 | extracted core, `trimrange` |
| Output noise to 128 kHz, estimate | ≤ 150 µV rms | 109.9 | 93.5 | 125.3 | extracted core `.noise` with the model's kT/C, `noise` |
| OTA phase margin, phase 1 | ≥ 60° | 74.4 | 80.1 | 69.2 | extracted OTA and array, schematic bias, `loop1` |
| OTA phase margin, phase 2 | ≥ 60° | 74.5 | 80.0 | 69.1 | extracted OTA and array, schematic bias, `loop2` |
| Trim reference loop phase margin | ≥ 60° | 90.4 | 94.9 | 85.4 | schematic, `refloop` |
| Reference start-up after a 1 µs / 100 µs ramp | ≤ 20 µs | 0.50 / 0 | 1.28 / 0 | 0.30 / 0 | schematic bias loaded by the extracted OTA, `startup` |
| Model pole against the transistors' step pole | ≤ 3 % | 0.0031 | 0.0029 | 0.036 | model fitted to extracted-core block benches, against an extracted-core step, `model` |
| Model DC gain, the project's own row | −1.005 to −0.995 V/V | −0.99996 | −0.99992 | −0.99996 | model fitted to extracted-core block benches, `modelgain` |
| THD at 0.8 Vpp and 200 Hz, stretch | ≤ −70 dB | −113.9 | −103.6 | −112.9 | model, `model` |
| Trim logic bench failures | 0 | 0 of 558,794 | | | RTL in Verilator, `logicsim` |
| Outputs unknown after reset | 0 | 0 | | | RTL in Icarus, `logicreset` |
| Router violations | 0 | 0 | | | routed trim_ctrl, `flow` |
| Worst setup and hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 4.548 and 0.219 | | | routed trim_ctrl with its SPEF, `flow` |
| Worst recovery and removal slack of the synchronized reset, slow and fast corners, 5 % derate, the project's own rows | ≥ 0 ns | 18.785 and 0.151 | | | routed trim_ctrl with its SPEF, `flow` |

Supply current binds at tt only. A start-up of 0 µs means that the reference was settled when the 100 µs ramp ended. The noise figure is an estimate, because ngspice has no periodic noise analysis; the `noise` bench takes the OTA's density from `.noise` and the sampled kT/C terms from the model's closed form. In the same run the planted faults of the channel were caught: the nulling resistor drawn a quarter of its length in the schematic and the layout alike by `phase_margin_phase1` at 35.3 to 47.1°, S6 driven from the wrong phase by the model's own DC gain (`model_dc_gain`, now read from the `modelgain` bench) at −1.325 to −1.391, because the array bench sees C3 damp CA by less than its size, and the trim decision taken a cycle late by `logic_bench` with 78,175 failed checks.

The search-to-reading difference (`trim_search_error`) was at most 22.4 µV over the 18 samples of that run, against the 70 µV that the trimmed-offset budget leaves for it (see Production trim). Every latched ABOVE of the three samples through trim_ctrl agreed with VOUT at its strobe, the closest 25.8 µV above the threshold (ss, the sixth decision).

Against the CI run of commit b8415c0, the corrected search moved the trimmed offsets: the first sample of each corner (through trim_ctrl) and the third of tt now end on code 26 instead of 27. At tt and ff the accurate readings of code 27 on the first sample (+0.275 and +0.273 mV) and at tt on the third (+0.248 mV) lie above the 0.22 mV threshold, so the tester's rule clears bit 0 there. Code 27 was not read accurately at ss. With this, the largest trimmed offset fell from 0.384, 0.347 and 0.383 mV to 0.220, 0.277 and 0.251 mV. The untrimmed offsets moved only with the 10-cycle readings, which moved a reading by at most 1.2 µV side by side. The trim-range sweep with the array's own pole moved the ranges and the largest step by a few µV, toward a 60-cycle reference (`doc/design-notes.md`, Pole of the trim-range sweep), and the largest step is now again between codes 47 and 48 at tt. The step bench's shorter record moved the DC gain by about 1e-5 (−0.99999 to −0.99998 at ff, both rounded) and the corner by at most 0.03 Hz. Only tt was run beside the old bench, where the gain moved by 7.2e-6, most of it the old bench's reading of the input level. The sine bench's shorter settling moved the 2 kHz gain by 2.1e-6 at tt side by side, and ss and ff agree with b8415c0 to the digits shown. The logic figures follow the reset synchronizer: its flow has 26 flip-flops in a 70 × 70 µm block, and the hold slack no longer includes removal checks.

The logic rows sit at tt alone, because no process corner bears on the Verilator and Icarus benches and the flow times its own slow and fast sky130hd libraries. The model's pole and THD come from the array bench's capacitors, whose charge is counted on a bench capacitor.

Every row of the specification is built. `signoff/pending`, which `make test` prints, holds three rows. `impscf:spec:trim_step_mismatch` is the largest trim step over mismatch at ss (0.5028 mV on one of twelve samples, see Trim window over mismatch), and `trimwindow:step_margin` the design's 0.48 mV margin on the step, missed on 9 of 100 draws at ss. The third, of the project's own, is the bench CPU of the configuration: side by side with commit 2673c86 it was about 0.83 of the old, against the 0.70 that was aimed at (see Simulation cost). The CI run of commit 9d2afbe took 27 minutes on 8 cores, inside the specification's 30-minute aim.

## Running it

Set up once, then run the whole channel at a corner:

```
python3 -m pip install numpy scipy matplotlib pytest gdstk
make sim                                 # tt, 1.8 V, 27 C
make sim CORNER=ss VDD=1.62 TEMP=-40
make trim SEED=3 CORNER=tt               # production trim on one mismatch sample
make biascurrents                        # IB and IT of the bias into the OTA at tt, ss and ff
make layout                              # draw the core, check it, rerun step, loop1 and loop2 on it
make crossings                           # corners, ramps and mismatch outside CI (about two hours)
make trimwindow                          # trim step and range on 100 mismatch draws a corner, trimrange on 8 (about an hour on 8 cores)
make scalesensitivity CORNER=ss          # each device's share of the trim DAC's spread, and 50 follower draws
make modeldraws DRAWS_CORNER=tt_27C_1v80 # the short bench on 100 draws of one corner, for the model's dies
make modelspread DRAWS_CORNER=ss_m40C_1v62 # the model dies' range and step beside the same draws
make model CORNER=tt                     # fit the model from block benches, compare its step, plot it
make modelplots                          # the model's frequency response, trim and noise figures
make response                            # transistor sine runs at 1 to 16 kHz for the response plot
make logic                               # trim_ctrl: Verilator bench, Icarus reset test, OpenROAD flow
make test                                # GDS, pytest, then signoff run on every configuration
```

`make sim` prints the DC gain, the pole, the offset and the supply current from the step bench and the 2 kHz gain from the sine bench. `make trim` runs the tester's procedure at 27 °C and 1.8 V with VIN held at VCM, starting from VOUT at 1.3 V, and prints the offset before and after trim and the chosen code. Both simulate the schematics of every cell, which is quicker than the extraction. An unknown corner, a supply outside 1.62 to 1.98 V, a temperature outside −40 to 85 °C or a seed that is not a whole number stops a target at once with the allowed values and writes nothing.

`make model` runs the model bench outside signoff on the extracted core. The model's C2 and C3 are the charge per cycle that the array bench moves onto the held summing node per volt of VIN and of VOUT, and CA is the charge of phase 2 per volt of VOUT, all through the switches as they are. The bench prints the netlist's capacitors beside them as a check (at tt they agree within 0.005 %), so a switch that loses sampled charge moves the model as it moves the transistors. It prints each parameter with the block bench that gave it, the pole of the model and of the transistors, and the THD, draws `doc/img/model_step_CORNER.png`, and fits the trim population of the model's dies to the short bench's draws (`scripts/model_dies.py`, see Trim population of the model). `make modelplots` then draws the frequency response, the offset trim on 1000 model dies and the noise contributors from the tt run. Give it `RESPONSE_POINTS=build/response/tt/points.json` (from `make response`) and `TRIM_SAMPLES=` a signoff run folder of the trim bench to add the transistors' points. `make logicsim`, `make logicreset` and `make flow` run the three logic benches one at a time.

`make gds` draws both cells, `make layout` then runs `signoff run signoff/core.toml` and `signoff sim signoff/impscf.toml step loop1 loop2` at tt on the extracted netlists, and `make plots` redraws the layout pictures.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and its shared library, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys and the OpenROAD flow scripts (FLOW_HOME). `make test` builds the GDS and runs `signoff run` on `signoff/core.toml` and `signoff/impscf.toml`. Only a last line of SIGNOFF PASS means the design is signed off. A row of `signoff/pending` under the name of a configuration turns that verdict into SIGNOFF OPEN. The row `impscf:spec:trim_step_mismatch` does so for `signoff/impscf.toml`, because the largest trim step misses 0.5 mV on one mismatch sample at ss (see Trim window over mismatch). The other two rows, on the CI cost and on the trim window's step margin, are the project's own and are printed by `make test` without changing a verdict. Each part of `make test` prints its own wall time, and `make test` ends with the wall time of every bench run and of the fault reruns (`make times`).

## Production trim

The tester holds VIN at VCM and runs six decisions from the MSB down at 27 °C and 1.8 V. Before each decision it waits, counted in CLK cycles from trim-mode entry or from the last code change, and then compares VOUT with VCM + 0.22 mV (half a nominal step).

| Decision | Wait | Remainder it leaves |
|---|---|---|
| first | 240 cycles | 3.3 µV of a 400 mV start (VIN was at 0.5 V) |
| later | 125 cycles | 18 µV of an 8 mV code change |

If VOUT is above the threshold (ABOVE = 1) the trial bit is cleared, otherwise it is kept. CA is never reset, so each decision starts from the state that the previous code left, and the trim bench chains all of them in one ngspice session.

The search runs at ngspice's default tolerance (reltol 1e-3), and on each die its VOUT sits a nearly constant amount off the accurate reading at reltol 1e-4. For example, the search read 73.9 µV low at code 32 and 79.5 µV low at code 26 on the first sample at tt. The bench therefore reads code 32 accurately before the search starts, takes the search's difference from that reading at the first decision as the die's correction, and decides every trial on the search's value less that correction. The tester's comparator is thereby modelled on the accurate reading, and the search's own tolerance drops out of the decisions.

The bench prints the figure `search_error_uv`, the magnitude of the difference between the corrected search and the accurate reading at the chosen code. Code 32 is left out, because the correction makes the difference zero there. When the search ends on code 32, the bench also reads its last trial code accurately and takes the figure there. No other code is read both ways. The project row `trim_search_error` holds this figure to 70 µV on every sample at each corner. The bound comes from the trimmed-offset limit. A search that is off by d leaves the residual at the tester's point within (0.22 mV − s − d, 0.22 mV + d], at most 0.28 mV + d for the largest allowed step s of 0.5 mV, and the architecture's after-trim budget gives 0.65 mV to step drift, supply and temperature at the hold points, so d may reach 1.0 − 0.28 − 0.65 = 0.07 mV. In the CI run of commit 9d2afbe the figure was at most 11.0 µV at tt, 7.3 µV at ss and 22.4 µV at ff over the six samples of each corner.

On the first mismatch sample of each corner (seed 1) the trim controller itself runs the search. The bench compiles `rtl/trim_ctrl.sv` with ngspice's `vlnggen` script into a d_cosim library in the run folder, and trim_ctrl drives the channel's TRIM pins through the full waits, 868 cycles in one transient. Reset is released at 0.5 µs and trim_mode rises at 0.6 µs, before the first rising edge of CLK at 1.0 µs (edge 0). trim_ctrl releases its reset through a two-flop synchronizer, so its search starts on edge 2 and the decisions fall on edges 242, 367, 492, 617, 742 and 867. The bench takes this latency from the constant `SYNCHRONIZER_EDGES` in `impscf/closedloop.py` and counts every read edge from it. It checks that TRIM is 32 with DONE low before edges 241 and 242 and that TRIM has left 32 before edge 243. A controller that starts its search on another edge therefore fails with a message that names the edge, instead of being read at the wrong edges.

Before the long transient the bench runs the same deck over the first 60 cycles, predicts VOUT at the first decision from cycles 30 to 59, and takes its difference from the accurate reading of code 32 as the correction. The bench comparator's threshold (VTESTREF) is set to VCM + 0.22 mV plus that correction, and the comparator is latched as CLK falls at the end of φ1. Just before each decision edge the bench reads the code on the pins and the latched ABOVE, runs the search over those ABOVE readings, and fails unless every trial code and the final code agree and DONE rises only with the sixth decision.

At each decision the bench also reads VOUT where CLK falls, and VOUT 51 ns earlier for its slope. It reads the threshold, the clock edge that latches ABOVE and the delays of the clock bridge, the inverter and the comparator from the deck that ran (`trim_logic.sp` in the run folder), and fails if VOUT was not read at that edge. A latched ABOVE that disagrees with VOUT against the threshold fails, unless VOUT lies within what it moves at that slope over the latch delay. With XSPICE's default of 1 ns a gate the delay is 3 ns. VOUT moved 66 to 75 V/s at the strobes at tt and 103 to 109 V/s at ff, so the window was 0.20 to 0.33 µV and any larger disagreement fails.

With `signoff sim signoff/impscf.toml trim --corner tt_27C_1v80 --samples 2` (commit 3adc832 with the trim_ctrl of commit e8f6e96), trim_ctrl drove codes 32, 16, 24, 28, 26 and 27 and ended on 26 with DONE high, as the search did, and every latched ABOVE agreed with VOUT. The closest decision was the sixth, with VOUT 52.3 µV above the threshold. At ff the codes were the same, and the closest decision was again the sixth, 28.9 µV above the threshold.

On the other samples the bench does not simulate every cycle of the waits. Before the first decision it runs 60 cycles, fits the settling of cycles 30 to 59 with a free pole, and predicts the sample at cycle 240. At the search tolerance a few cycles of the railed recovery can take a kick of tens of µV, so a first fit that leaves more than 5 µV rms is dropped, and the chain runs on 30 cycles and fits its last 30 again, at most twice. A record still kicked after the second run-on is read by the median of the values that each pair of neighbouring cycles predicts with the array's own pole, because a kick that decays with the pole moves only the pair that spans it, and the later decisions use that pole too. At tt, sample 3, kicks fell on cycles 34 to 104 of the search's first record; the free pole of the last fit, 0.9489, put the search 126 µV off the accurate reading at code 30 in the CI run of commit 6727d35, and the pairs' median put it 1.9 µV off at code 29 (`signoff sim`'s trim bench on that run's netlist and header, extracted core). Before each later decision it runs 16 cycles and predicts the sample at cycle 125 from cycles 2 to 15 with the pole from the first fit. A chain that changes code after 16 cycles has not settled, so each later prediction is corrected by what the chain had left at the code change against the tester's predicted VOUT there, decayed over the 125-cycle wait. `make trimfit` simulates this shortened chain and a chain with the tester's full waits on the same die, and compares each prediction with the full chain's sample. At seed 1 of the extracted core the largest difference was 1.29 µV at tt, 1.79 µV at ss and 0.83 µV at ff, and no decision changed.

The bench then reads the chosen code at 27 °C and 1.8 V, and at 1.62 and 1.98 V and at −40 and 85 °C. Each reading, like that of code 32, is a run of its own at reltol 1e-4 that starts from VCM on every plate, runs 10 cycles and fits cycles 2 to 9 with the capacitor-ratio pole. Against the 12-cycle fit of cycles 3 to 11 that it replaced, the 10-cycle fit moved the 12 readings of seeds 10001 and 10002 at tt by at most 1.2 µV (`signoff sim signoff/impscf.toml trim --corner tt_27C_1v80 --samples 2 --seed 1`, extracted core), against the 0.1 mV that every reading carries from the time step. The untrimmed figure is the reading at code 32, and the trimmed figure is the largest of the five readings at the chosen code.

| Figure, `signoff sim signoff/impscf.toml trim --samples 2` | tt, seed 1 | tt, seed 2 | ff, seed 1 | ff, seed 2 |
|---|---|---|---|---|
| `search_error_uv` (µV) | 2.08 | 1.05 | 23.81 | 1.32 |
| `search_correction_uv` (µV) | −77.45 | −21.32 | −71.52 | −43.49 |
| chosen code | 26 | 35 | 26 | 35 |
| `offset_after_mv` | 0.2136 | 0.1601 | 0.1956 | 0.1601 |

These come from commit 28c084f with the trim_ctrl of commit 2673c86 and a synchronizer latency of 0. With the synchronized trim_ctrl, seed 1 gave 1.77 µV at tt and 23.50 µV at ff (corrections of −77.76 and −71.83 µV), with the same codes and readings.

## Trim logic

trim_ctrl (`rtl/trim_ctrl.sv`) is the on-chip controller of the production procedure. It is synthesisable SystemVerilog in one clock domain on the rising edge of CLK, and drives TRIM[5:0] of the channel. rst_n asserts the reset at once, and its release is retimed on CLK by a two-flop synchronizer inside the block. Only those two flops take rst_n on their reset pin. Every other flop is reset by the synchronizer's output and leaves reset on the same edge, so the stored code can no longer be torn by a release that falls close to a clock edge (finding 27 of the design review).

| Port | Width | Direction | Description |
|---|---|---|---|
| clk | 1 | input | the channel's CLK |
| rst_n | 1 | input | asynchronous reset, active low, sets trim = 32 and done = 0 at once and is released through the two-flop synchronizer |
| trim_mode | 1 | input | a rising edge seen on clk starts a search at code 32 unless a valid stored code has loaded. Low before done ends the search and returns the code to 32 |
| above | 1 | input | the tester's answer, sampled on the decision edge. 1 clears the trial bit |
| fuse_code | 6 | input | stored trim code, read on the first edge out of reset |
| fuse_valid | 1 | input | high when fuse_code holds a programmed code. It locks trim mode out and must be driven before reset is released |
| trim | 6 | output | code to the trim DAC, held outside a search |
| done | 1 | output | asserted with the sixth decision, held until the next search starts |

Count the rising edges of CLK from the first one after rst_n rises, as edge 0. Edges 0 and 1 clock the synchronizer, and edge 2 is the first edge out of reset, the first at which the block sees trim_mode. A release that falls inside the synchronizer's recovery window of edge 0 can be taken on edge 1 instead, which moves every later edge by one.

On the first edge out of reset the block reads the fuses, whatever trim_mode is. With fuse_valid high it loads fuse_code and locks trim mode out until the next reset, so a trim_mode that floats high in the field or a glitch on it leaves the stored code on TRIM. With fuse_valid low the code stays at 32, and a search starts on the first edge out of reset at which trim_mode is high and was low on the edge before, or at once if trim_mode is already high on that first edge. After the first edge the fuse inputs are ignored until the next reset. The fuse inputs are static, so the flow does not time them (a false path in `flow/trim_ctrl/constraint.sdc`), and the d_cosim wrapper of the trim bench ties fuse_valid low.

The waits are the parameters FIRST_WAIT (240 cycles from entry) and NEXT_WAIT (125 cycles from each code change), so the decisions fall on edges 240, 365, 490, 615, 740 and 865 after the entry edge. If trim_mode falls before done, the search stops and TRIM returns to 32, the stored code of every die that can search (finding 30 of the design review). A one-cycle pulse on trim_mode after the load therefore ends on 32 as well. If trim_mode falls after done, the found code stays on TRIM until the next reset, and the tester reads it there and programs it into the fuses. A new trim-mode entry after done starts a new search at 32.

| Bench | Row | What it does |
|---|---|---|
| `logicsim` (`make logicsim`) | `logic_bench` | Verilator bench around a reference model of the procedure that counts edges upward and holds the block in reset for two edges after every release. It runs all 64 ABOVE sequences, resets and trim-mode exits at 13 points of a search, trim mode held after done, all 64 stored codes loaded with fuse_valid high and low, a trim-mode entry after each load (locked out when valid, a full search when not), trim mode high at reset release with valid and not-valid fuses, reset released at eight phases of the CLK period, one-cycle trim_mode pulses after valid and not-valid loads, exits before done at 13 points with a valid stored code, fuse inputs scrambled after the load, and 400 bursts of random traffic with random fuse inputs at each reset. It checks trim and done against the model on every edge |
| `logicreset` (`make logicreset`) | `logic_reset` | Icarus test that powers up with every input unknown (the fuse inputs too), asserts reset while the clock is still unknown, runs the clock in reset, releases it with fuse_valid low and fuse_code unknown and clocks on, then makes fuse_valid unknown again after the load, and counts the output bits that are X or Z at each of those five points. A last release with fuse_valid unknown must give an unknown code three edges later, and is printed but not counted |
| `flow` (`make flow`) | `logic_routed`, `logic_setup_slack`, `logic_hold_slack`, `logic_recovery_slack`, `logic_removal_slack` | the stock OpenROAD flow on sky130hd (`flow/trim_ctrl/`), repaired at the slow and fast corners, then routed timing with each corner's Liberty loaded alone and a 5 % derate. Setup, hold, recovery and removal slack are read per endpoint by the role of its check. The last two rows are the project's own |
| `trim`, first sample of each corner | finding 14 of the design review | trim_ctrl drives the channel's TRIM pins through d_cosim (see Production trim) |
| `tests/test_trim_reset.py` | | synthesises `rtl/trim_ctrl.sv` with Yosys and fails unless exactly two flops take rst_n on their reset pin, chained from a constant one, with every other flop reset by the second. It refuses the controller as it was before the synchronizer (`tests/cases/logic/trim_ctrl_direct_reset.sv`, where all 23 flops take rst_n) |

The flow constrains clk at 20 ns, far above the channel's 3.9 µs, so its slack measures the logic and not the clock. ABOVE is timed from the falling edge, as the tester strobes it there. rst_n is a false path, because it comes from the power-on reset with no relation to CLK and reaches only the synchronizer. The synchronized reset is timed by the recovery and removal checks of the 24 flops that it resets.

On commit a564d62 (`signoff sim signoff/impscf.toml BENCH --corner tt_27C_1v80` for `logicsim`, `logicreset` and `flow`), the bench gave 0 failures in 558,794 checks over 278,817 cycles, the reset test 0 unknown outputs, and the routed block 0 router violations with these slacks (routed netlist with its SPEF):

| Corner | Setup | Hold | Recovery | Removal |
|---|---|---|---|---|
| slow (ss, −40 °C, 1.60 V) | 4.548 ns | 0.727 ns | 18.785 ns | 0.244 ns |
| fast (ff, −40 °C, 1.95 V) | 5.635 ns | 0.219 ns | 19.640 ns | 0.151 ns |

The hold figure no longer includes removal checks, which the timer's single worst slack mixes in. With the planted late decision applied to a copy of that tree, `logicsim` counted 78,175 failed checks (`python3 scripts/trim_logic.py sim` on the patched copy, not the sign-off's fault rerun).

## Design benches

These make targets run the block benches that no row uses. Their last results are below.

| Target | What it runs | Last result | Budget |
|---|---|---|---|
| `make tables` | gm/ID tables of nfet_01v8, pfet_01v8 and their low-threshold flavours, switch Ron and delay over 0.5 to 1.3 V at tt and at ss, −40 °C, 1.62 V | 4.2 s CPU | |
| `make switches` | Ron·C of every switch at its worst terminal voltage, ss, −40 °C, 1.62 V with high capacitors, seeds 1 to 10, plus ff, 85 °C and ss, 85 °C at 1.62 V (33 runs). Ron from the schematic's devices, C from the extracted impscf_sc (b 496 fF, a2 and a3 260 fF at high capacitance) | worst S3 12.39 ns (seed 5), S4 11.91 ns, S1 8.04 ns, S2 7.99 ns, S6 7.59 ns, S5 7.04 ns | 20 ns, met |
| `make clock` | impscf_clkgen loaded by impscf_sc and 20 fF of wire, at tt and six crossings | gap 7.82 ns, φ1 lead 9.30 ns, edge 0.78 ns, 0.33 µA at tt; least gap 4.09 ns and least lead 5.06 ns (ff, −40 °C, 1.98 V); slowest edge 0.81 ns; most current 1.29 µA (ff, 85 °C, 1.98 V) | gap ≥ 3 ns, lead ≥ 1 ns, edge ≤ 2 ns, ≤ 10 µA, met everywhere |
| `make ota CORNER=ss` | impscf_ota with impscf_bias at ss, −40 °C, 1.62 V | input capacitance 199.9 fF, σ(Vos) 0.89 mV over seeds 1 to 10, A0 ≥ 78.7 dB over 0.45 to 1.35 V, PM 83.0° and 83.6°, least saturation margin 124 mV (xm2a at OUT = 1.35 V), 25.0 µA | ≤ 200 fF, ≤ 1.5 mV, ≥ 70 dB, ≥ 65°, ≥ 50 mV, ≤ 60 µA, met |
| `make ota CORNER=tt` | the same at tt | 187.6 fF, σ(Vos) 0.85 mV, A0 ≥ 85.0 dB, PM 78.1° and 78.6°, margin 136 mV, 34.4 µA | met |
| `make ota CORNER=ff` | the same at ff, 85 °C, 1.98 V | 186.8 fF, σ(Vos) 0.84 mV, A0 ≥ 85.7 dB, PM 73.0° and 73.5°, margin 134 mV, 46.0 µA | met |
| `make injection` | channel offset at code 32 at 1.62, 1.8 and 1.98 V for tt, ss and ff at −40, 27 and 85 °C, on the extracted core | largest change from 1.8 V 0.114 mV (ff, −40 °C, to 1.98 V) | 0.2 mV, met |
| `make dacunit` | current of 200 DAC units in one mismatch draw at tt, IT = 0.644 µA into the 18-unit diode | 36.3 nA a unit, σ 0.57 % | 0.8 % |
| `make trimfit CORNER=tt` | the bench's shortened trim chain and a chain with the tester's full waits on the same die (extracted core, seed 1), the shortened chain taking the full chain's answers; each prediction against the full chain's sample | largest difference 1.29 µV (second decision), no decision changed, 749 s CPU | 70 µV, the search error bound |
| `make trimfit CORNER=ss` | the same at ss | largest difference 1.79 µV, no decision changed, 727 s CPU | 70 µV |
| `make trimfit CORNER=ff` | the same at ff | largest difference 0.83 µV, no decision changed, 736 s CPU | 70 µV |
| `make biascurrents` | IB and IT that the schematic of impscf_bias gives impscf_ota at tt, ss and ff, the values that `signoff/core.toml` feeds the OTA gain bench | 2.325 and 0.644 µA at tt, 1.702 and 0.601 µA at ss, 3.061 and 0.707 µA at ff (commit d696c3d) | |
| `make scalesensitivity CORNER=ss` | sensitivities of the trim DAC's scale (follower at codes 0 and 63) to every bias and OTA device's own mismatch sigma on the schematic, and 50 mismatch draws of the follower at all 64 codes on the extracted impscf_ota | after the first change of the bias σ 1.99 % in quadrature and 1.97 % over the draws at ss; with the doubled core (commit f257dce) σ 1.45, 1.68 and 1.30 % over the draws at tt, ss and ff, sensitivities not rerun | the DAC's window, see Trim window over mismatch |

The `make ota` and `make dacunit` results are from the schematic of impscf_ota, run after the capacitors were split, RZ was resized and the DAC got its 18th diode unit. `make switches` and `make injection` use the extracted impscf_sc and impscf_ota, as the table says. The clock bench was not rerun after the array was drawn: it loads the clock with the switch gates, which the drawing did not change, and with 20 fF of estimated wire on each phase.

## Crossings

`make crossings` runs `scripts/crossings.py`, which calls `signoff sim` on `crossings/impscf_crossings.toml`, a configuration outside signoff/ so that CI does not run it, one bench and one corner a run, and writes build/crossings/results.md. It holds the locked corners and the crossings that they leave out, with the channel's limits repeated. Every figure here is from the schematic: the crossings configuration gives no cell a layout key, and impscf_sc had already lost its estimated wire and bottom-plate loads when these runs were made, so the array's wiring is missing from them.

| Run | Corners | Result |
|---|---|---|
| `step`, `loop1`, `loop2`, `refloop`, `startup` | ss 85 °C 1.62 V; ff −40 °C 1.98 V; ff 85 °C 1.62 V; sf and fs at −40 °C 1.62 V and at 85 °C 1.98 V; ss with low R and C at −40 °C 1.62 V; ff with high R and C at 85 °C 1.98 V | all met: gain −1.00023 to −0.999864, corner 1987.5 to 1988.0 Hz, phase margins 71.8 to 84.1° (phase 1 and 2) and 85.5 to 93.6° (trim reference loop), start-up at most 1.10 µs after a 1 µs ramp and settled before the end of a 100 µs ramp |
| `startup_slow`, 1, 3 and 10 ms ramps | ff 85 °C 1.98 V, ss 85 °C 1.62 V | all six start: the reference is settled before the ramp ends, the kick node peaks at 420 to 604 mV (least at the 10 ms ramp, ff) and the reference turns on at 1.036 V of supply |
| `brownout`, 1.8 V to 1.0 V for 20 µs with 1 µs edges | ff 85 °C 1.98 V, ss 85 °C 1.62 V | reference settled 0.40 µs (ff) and 0.66 µs (ss) after the supply came back; at 1.0 V it only sags and does not stop |
| `trimrange`, 6 mismatch samples, before the bias change of the trim window | ss −40 °C 1.62 V, where the nominal step is largest | least range 12.23 mV, largest step 0.461 mV (limits ≥ 12 mV and ≤ 0.5 mV) |
| `step`, 10 mismatch samples | tt | gain mean −1.00002, σ 0.00059, from −1.00118 to −0.99931; corner mean 1988.04 Hz, σ 0.52 Hz, from 1987.17 to 1988.58 Hz |

The nine crossings, the 6 trimrange samples and the first seven of the ten step samples came from one run of `make crossings` (123 min of wall time and 241 CPU-minutes on 2 slots); its last three step samples were stopped, so the step samples, the slow ramps and the brown-out were run again, each alone through `signoff sim crossings/impscf_crossings.toml`, and those runs give the figures above. No crossing failed.

## Trim window over mismatch

The trim rows of the specification are judged on the nominal die, but the DAC's whole scale (I_T against the input pair's gm1) moves from one mismatch draw to the next, and the trim-range bench is too slow to run on many draws. The `dacscale` bench (`benches/dacscale.py`) reads the step and range of one draw from operating points in one ngspice run. It writes a follower copy of the top cell into its run folder (`impscf_follower`, made from `cells/impscf.spice`), in which the OTA's INN sits on VOUT and VX is brought out and held at VCM. Every other instance and their order stay as in `cells/impscf.spice` (clock generator, bias, OTA, array). ngspice draws the mismatch of each instance in the order that the deck instantiates them, so the draw is the one that the channel benches see. A deck with other instances, such as a follower of the bias and OTA alone, draws other values. The bench reads the follower's offset at the 14 codes of the trim-range sweep, altering the trim sources between operating points, and superposes them into the 64-code table as the trim-range bench does. If the DAC's gate line IT leaves its level at some code by more than 20 mV, the bench runs again with a nodeset on IT from code 32, and fails if that does not hold it (see `doc/design-notes.md`, Short bench on a false operating point).

The follower gives the OTA's input offset, and the channel's output offset is G = 1 + (C2 + Cb)/C3 times larger. Each phase 1 takes C2·x, C3·(x − y) and Cb·x from the summing node onto b (x and y are the summing node and VOUT above VCM, with VIN at VCM), and CA ends every cycle with the same charge, so these add to zero. Cb is what b loses to fixed nets each cycle: the extracted wiring (20.0 fF) and the charge of the switches on b, which the netlist does not show (5.3 to 5.7 fF, read from the array bench's deck without mismatch). C2 and C3 are the drawn units at the run's first operating point plus their extracted wiring. G comes to 2.105 to 2.142 over the corners. `doc/design-notes.md` (Gain from the follower's offset to the channel's) gives the derivation and its check.

The bench prints the channel-output figures under the trim-range bench's names (`range_down_mv`, `range_up_mv`, `step_max_mv`, with `step_min_mv`, `step_max_at_code` and `span_mv`, the sum of the two ranges), the follower's own figures, the gain (`offset_gain`), the switches' share of Cb (`cb_switches_ff`) and the CPU of its ngspice runs. Three rows of the project's own hold the channel output to the specification's trim limits on signoff's mismatch samples 1 to 8, each corner at its own supply and temperature.

| Row | Figure | Limit | Samples | Corners |
|---|---|---|---|---|
| `trim_range_down_mismatch` | `dacscale.range_down_mv` | ≥ 12 mV | 8 | tt_27C_1v80, ss_m40C_1v62, ff_85C_1v98 |
| `trim_range_up_mismatch` | `dacscale.range_up_mv` | ≥ 12 mV | 8 | the same |
| `trim_step_mismatch` | `dacscale.step_max_mv` | ≤ 0.5 mV | 8 | the same |

`make trimwindow` (`scripts/trim_window.py`, outside CI) holds the design to margins inside those limits: a least range of 12.5 mV and a largest step of 0.48 mV on every draw. For each locked corner it runs `signoff sim crossings/impscf_trimwindow.toml dacscale --samples 100`, picks 8 of the draws (the least range, the largest step, the least and largest span, the smallest step and the rest spread over the span) and runs `benches/trimrange.py` on them. `crossings/impscf_trimwindow.toml` gives the drawn cells their layout keys, so both benches run on the extracted OTA and array with the schematic bias and clock generator. signoff gives sample k the header line `.option seed=k`, so the rows' eight samples are the first eight of the hundred. signoff cannot run one chosen sample alone, so the script runs the trim-range bench itself with a header that it builds for the sample and with the sample's own `cells.spice`, and stops unless that header's SHA-256 is the one that the dacscale bench printed and the dacscale bench, run again with it, reads the same offset at code 32 within 1 nV. For each corner the script prints the spread of the DAC's scale (each draw's span over the mean span), the least range and the largest step of both benches with the least margin, every draw outside the margins, and both benches side by side on the shared draws with every draw whose ranges differ by more than 2 % or whose largest steps differ by more than 10 µV. It writes `build/trimwindow/results.md` and `results.json` and exits non-zero when a draw misses a margin or the benches disagree.

The figures below come from `make trimwindow` on commit 5c978c6 (extracted impscf_ota and impscf_sc, schematic impscf_bias and impscf_clkgen, 8 runs at once on 8 cores). The baseline is the same short bench on 50 draws a corner before the bias was changed (commit 316603c at ss, c5bcb07 at tt and ff), whose draws are other dies, because the changed bias has other instances.

| Figure | tt (27 °C, 1.8 V) | ss (−40 °C, 1.62 V) | ff (85 °C, 1.98 V) |
|---|---|---|---|
| DAC scale, σ over the draws, before the change (50 draws) | 7.12 % | 9.62 % | 5.76 % |
| DAC scale, σ over 100 draws | 1.50 % | 1.75 % | 1.35 % |
| DAC scale, 1st to 99th percentile | −2.80 % to +3.27 % | −3.39 % to +3.92 % | −2.61 % to +2.80 % |
| Least range down / up, dacscale, 100 draws | 12.952 / 12.676 mV | 13.478 / 13.255 mV | 12.805 / 12.529 mV |
| Largest step, dacscale, 100 draws | 0.4661 mV | 0.5028 mV (sample 10) | 0.4520 mV |
| Least range margin over 12.5 mV | +0.176 mV | +0.755 mV | +0.029 mV |
| Step margin under 0.48 mV | +13.9 µV | −22.8 µV, 9 draws above 0.48 mV, one above 0.5 mV | +28.0 µV |
| Samples run by trimrange | 73, 10, 64, 46, 17, 51, 6, 60 | 73, 10, 64, 41, 4, 13, 6, 60 | 73, 10, 5, 75, 51, 68, 1, 86 |
| Least range down / up, trimrange on those samples | 12.950 / 12.679 mV | 13.476 / 13.257 mV | 12.806 / 12.534 mV |
| Largest step, trimrange on those samples | 0.4736 mV (sample 10) | 0.5061 mV (sample 10), 0.4924 and 0.4818 mV (samples 60, 41) | 0.4492 mV |
| Largest difference between the benches, range / step | 0.08 % / 7.5 µV | 0.05 % / 7.0 µV | 0.06 % / 3.2 µV |

The range holds its margin at every corner, though by only 29 µV at ff. The step holds it at tt and ff and misses it at ss, where sample 10, which is also one of the rows' twelve samples, steps by 0.5028 mV from code 47 to 48 (0.5061 mV in the trim-range bench). What is left is the mismatch of the DAC's units at the major carry, 3.4 % of a step σ over the ss draws, on top of a nominal step 6.5 % larger at ss than at ff (`doc/design-notes.md`, Trim window on the changed bias). `signoff/pending` lists the row `trim_step_mismatch` and the step margin. Two draws at tt and none at ss or ff needed the nodeset on IT.

## Trim population of the model

The model trims its dies with an OTA offset and eleven trim weights drawn for each die. The population that they are drawn from is fitted to the `dacscale` bench's own draws of the channel, at least 100 of them, and never to another deck. The draws are the samples of one `signoff sim crossings/impscf_trimwindow.toml dacscale --corner CORNER --samples 100` run, left in `build/trimwindow/dacscale_CORNER` with the commit they ran on in `commit.txt`. `make modeldraws DRAWS_CORNER=CORNER` makes such a run alone, and `make trimwindow` leaves the same folders. `make model CORNER=tt` reads the draws of tt_27C_1v80, which is the tester's point, and `CORNER=ss` and `CORNER=ff` read those of ss_m40C_1v62 and ff_85C_1v98. Give `MODEL_DRAWS=` another run folder to use it instead. `scripts/model_dies.py` stops when the folder is missing, when the samples do not run from 1 to 100 or more without a gap, when a sample lacks a code or a figure or prints one that is not finite, when a sample's header is not the one that signoff gives that sample at that corner, when the samples ran different netlists, or when `commit.txt` is missing.

Each draw gives the weights that the model uses, as follower offsets at the OTA's input:

| Weight | From the follower offsets |
|---|---|
| Upper bits 0 to 4 | codes 33, 34, 36, 40 and 48 against code 32 |
| Extra unit | code 32 against code 31 |
| Lower bits 0 to 4 | codes 1, 2, 4, 8 and 16 against code 0 |
| Offset | code 32 |

The model takes these offsets to the output once, through its own capacitors. The short bench takes its own figures to the output through its printed `offset_gain`, and `make model` prints both gains and stops if they differ by more than 5 % (2.0958 against 2.1230 at tt, because the model's charge of node b leaves out the switches' share).

The population is a fit to the draws, not the draws resampled, because 100 draws resampled into 1000 dies would repeat every draw ten times and put no die beyond the draws' extremes. The fit has a Gaussian offset, a Gaussian common scale of the whole DAC, a Gaussian balance of the upper half's scale against the lower half's, and what is left on each weight. The balance is needed because the weights of each half move together. Draws away from the tester's point carry that point's systematic step scale, so the script divides the mean weights of a draw set at ss_m40C_1v62 or ff_85C_1v98 by the step scale of the matching hold point and keeps the spreads as drawn.

`make model` prints the model dies' spread of range and step beside the draws', and `make modelspread DRAWS_CORNER=CORNER` prints it for any corner without the model bench. The model's 10,000 dies are drawn with seed 2027 and taken to the output through the short bench's mean `offset_gain`.

The model against the transistors over the same 100 draws, from `make model CORNER=tt` and `make modelspread DRAWS_CORNER=ss_m40C_1v62` on the draws of `make trimwindow` (commit 5c978c6, extracted impscf_ota and impscf_sc, schematic impscf_bias and impscf_clkgen):

| Figure (mV) | Source | Mean | σ | 1st percentile | 99th percentile | Least | Largest |
|---|---|---|---|---|---|---|---|
| tt, range down | transistors | 13.476 | 0.197 | 13.095 | 13.835 | 12.952 | 13.844 |
| tt, range down | model | 13.504 | 0.213 | 13.010 | 13.997 | 12.674 | 14.342 |
| tt, range up | transistors | 13.234 | 0.227 | 12.809 | 13.764 | 12.676 | 13.889 |
| tt, range up | model | 13.223 | 0.211 | 12.745 | 13.718 | 12.437 | 14.070 |
| tt, largest step | transistors | 0.4352 | 0.0093 | 0.4160 | 0.4585 | 0.4139 | 0.4661 |
| tt, largest step | model | 0.4347 | 0.0082 | 0.4170 | 0.4553 | 0.4067 | 0.4772 |
| ss, range down | transistors | 14.081 | 0.241 | 13.565 | 14.557 | 13.478 | 14.562 |
| ss, range down | model | 14.127 | 0.263 | 13.522 | 14.736 | 13.098 | 15.177 |
| ss, range up | transistors | 13.911 | 0.285 | 13.360 | 14.620 | 13.255 | 14.772 |
| ss, range up | model | 13.888 | 0.262 | 13.291 | 14.502 | 12.924 | 14.974 |
| ss, largest step | transistors | 0.4597 | 0.0122 | 0.4360 | 0.4900 | 0.4353 | 0.5028 |
| ss, largest step | model | 0.4589 | 0.0105 | 0.4366 | 0.4864 | 0.4239 | 0.5150 |

The fitted populations have an offset σ of 0.921 and 0.950 mV at the OTA's input, a common-scale σ of 1.50 and 1.74 % and a balance σ of 1.06 and 1.43 % at tt and ss. The model's σ of the largest step is 12 to 14 % under the draws', because the draws' largest step has a longer upward tail (the major carry of a few draws), and its 10,000 dies reach further than 100 draws do at both ends.

## Simulation cost

In the CI run of commit be24c30, on the changed bias, the bench runs of `signoff/impscf.toml` took 11,216 s (`make times` on that run), against 10,567 s in the CI run of commit 9d2afbe, 6.1 % more. The 36 runs of the short bench (`dacscale`, 12 samples at each corner) took 720 s of it. The channel transients cost about the same, because each side of the constant-gm core is one multi-finger instance: side by side on one machine, `signoff sim signoff/impscf.toml step --corner tt_27C_1v80` took 212.5 CPU seconds on commit c39a0c5, 253.3 s with the 65 core fingers written out one by one and 222.6 s with the two instances. The fault reruns of that run cannot be summed, because the nulling-resistor fault did not apply. The tables below are from the earlier runs.

`make times` (`scripts/bench_times.py`) reads each run's folder after `signoff run` and gives the time from the run's start to the last file that it wrote. A deck run starts at its first command file. signoff prepares every sample of a command bench when the first of them starts, so a sample's start is taken from the first file that the bench itself wrote, and a sample that waited for a free core does not count its wait. `make times` sums each configuration's fault reruns the same way, by fault, bench and corner, prints their span beside the sum, and adds the sum to the bench total. Every ngspice run is single-threaded and signoff runs no more runs than cores, so each run's wall time is close to its CPU time.

Seconds in the CI run of commit 9d2afbe (`.ci/run` on a clean clone with an empty HOME, 8 cores), summed over the runs of each bench at each corner. Beside them are the same configuration of commit 2673c86, run whole on the same machine right after that CI run (`signoff run signoff/impscf.toml` in a checkout of 2673c86, read by this `make times`, with `make model CORNER=tt` running beside it for its first six minutes), and the CI run of commit b8415c0 on another machine, whose figures were read by the earlier `make times`, which counted a waiting trim sample from the moment it was prepared. On the same machine the bench runs and fault reruns take 10,855 s against 13,399 s, a ratio of 0.81, and the sign-off of `signoff/impscf.toml` took 1427 s for its rows and 167 s for its faults against 1785 s and 365 s.

| Bench | tt | ss | ff | Runs | All corners | 2673c86, same machine | b8415c0 |
|---|---|---|---|---|---|---|---|
| trim (6 samples a corner, the first through trim_ctrl) | 2279 | 2269 | 2230 | 18 | 6,778 | 6,985 | 7,504 |
| trimrange | 378 | 370 | 378 | 3 | 1,126 | 1,958 | 2,548 |
| step | 213 | 239 | 235 | 3 | 687 | 1,482 | 1,382 |
| sine | 325 | 324 | 335 | 3 | 984 | 1,294 | 1,218 |
| model | 197 | 204 | 187 | 3 | 588 | 615 | 863 |
| modelgain | 73 | 64 | 67 | 3 | 204 | | |
| startup (1 µs and 100 µs ramps) | 26 | 7 | 27 | 6 | 60 | 321 | 388 |
| flow (trim_ctrl through OpenROAD) | 89 | | | 1 | 89 | 112 | 142 |
| logicsim | 23 | | | 1 | 23 | 19 | 26 |
| noise, loop1, loop2, refloop, logicreset | 9 | 8 | 10 | 13 | 27 | 28 | about 30 |
| all bench runs | | | | 54 | 10,567 | 12,812 | 14,101 |
| fault reruns (loop1, modelgain or model, logicsim and the extractions) | | | | 11 | 288 | 587 | 590 of wall time |
| all | | | | 65 | 10,855 | 13,399 | |

| Part of `.ci/run` | Wall time, 9d2afbe | Wall time, b8415c0 |
|---|---|---|
| install (packages already present) and `make gds` | not timed (packages already present) and 2 s | about 10 s and 1 s |
| pytest | 21 s (265 tests) | 16 s (204 tests) |
| `signoff run signoff/core.toml`, faults included | 30 s | 25 s |
| `signoff run signoff/impscf.toml` | 1594 s: 1427 s for the rows, then 167 s for the three planted faults | 2603 s: 2013 s for the rows, then 590 s for the three planted faults |
| whole `.ci/run` | 1647 s (27 min) | 2645 s (44 min) |

The two CI runs were made on machines that may run the same benches at different speeds, so the comparison that counts is the side-by-side one below. Each old bench (commit 2673c86) and its new version ran on one machine at the same corner and sample, single-threaded through `signoff sim` on the extracted core, with at most three runs on the 8 cores. CPU seconds are the user and system time of the `signoff sim` process and its children, so each includes about 5 s of extraction. Two runs of the same model bench differed by 13 % (218 and 190 s), so take the ratios, not the seconds.

| Bench, corner, sample | Old | New | Figures, old → new |
|---|---|---|---|
| trimrange, tt | 643 | 403 | see the trim-range table in `doc/design-notes.md` |
| trimrange, ss and ff | | 406 and 406 | range 13.6202 and 13.3470 mV and largest step 0.4325 mV at ff (0.431 mV in the CI run of commit b8415c0) |
| step, tt | 412 | 218 | gain −0.9999045 → −0.9998973, corner 1983.902 → 1983.868 Hz, supply current 43.544 → 43.542 µA |
| sine, tt | 372 | 326 | 2 kHz gain 0.7042971 → 0.7042950 |
| trim, tt, seeds 10001 and 10002, shorter readings | 579 | 533 | every offset reading within 1.1 µV, codes 37 and 28 in both |
| trim, tt, seeds 1 (through trim_ctrl) and 2, search correction | 1117 | 1179 | seed 1 ends on code 26 instead of 27, a correction (see Production trim), seed 2 unchanged |
| trim, ff, seeds 1 and 2, search correction | 1184 | 1249 | the same |
| model, tt (unchanged) | 218 | 190 | the same figures, the difference is the machine's spread |
| modelgain, tt (new) | | 78 | model DC gain −0.99996 in both benches |
| startup, tt | 154 | 34 | start 0.5009 µs and 0 µs, IB 2.2279 µA and IT 0.64445 µA in both |
| startup, ff | 168 | 33 | start 0.3009 µs and 0 µs, IB 2.9702 µA and IT 0.70718 µA in both |

Scaled bench by bench from the CI run of commit b8415c0 (14,965 s with its fault reruns), the configuration now takes about 12,400 CPU-seconds, a ratio of 0.83, close to the 0.81 of the whole runs above. The scaling takes the 15 shortened trim samples at 0.92 (533/579), the readings of the 3 samples through trim_ctrl at 0.86 and their search correction at +45 s each, the run-on of a kicked first record (two of the 15 shortened samples in the CI run) at about +35 s a sample, trim range at 0.63, step at 0.53, sine at 0.88, the start-up runs at tt and ff at 0.22 and 0.20, the model bench unchanged, and the S6 fault's three reruns and the new modelgain bench at 0.36 of the model bench each (78/218). This misses the 0.70 that was aimed at, and `signoff/pending` says so.

| Bench | Old, b8415c0 | New, scaled |
|---|---|---|
| trim | 7,504 | 7,240 |
| trimrange | 2,548 | 1,598 |
| step | 1,382 | 731 |
| sine | 1,218 | 1,067 |
| model | 863 | 863 |
| modelgain (new) | | 309 |
| startup | 388 | 86 |
| flow and the rest | 202 | 202 |
| fault reruns of the S6 fault | 860 | 308 |
| all | 14,965 | about 12,400 |

On 2 cores each run costs about 0.73 of what it costs among eight runs on 8 cores (one machine ran the whole CI of commit 2673c86 in 12,048 bench seconds on 8 cores and 8,836 pinned to 2). With the bench seconds and fault reruns of the CI run of commit 9d2afbe (10,855 s), `.ci/run` on a 2-core machine should take about 4,020 (10,855 × 0.73 / 2, plus about 60 s for `make gds`, pytest and `signoff/core.toml`), 67 minutes s, well inside the 120-minute landing limit.

What is left is the trim bench, about 7,200 s. The three samples through trim_ctrl take about 2,700 s, because they run the tester's full waits (868 cycles). The 108 offset readings take about 3,000 s at reltol 1e-4. They were not cut below 10 cycles, where dropping two more cycles already moved a reading by up to 1.2 µV. The shortened search of the 15 other samples takes about 1,600 s at reltol 1e-3. A larger time step does not help (see `doc/design-notes.md`), so a further cut has to come from fewer closed-loop cycles or fewer readings.

## Documents

- `doc/datasheet.md` is the user's datasheet: pins, the tester procedure and its timing, the trim_ctrl interface, every row with its figures at tt, ss and ff, and the main curves.
- `doc/design_review.rst` keeps the findings of the plan's reviews with the fix and the run that covers each.
- `doc/design-notes.md` keeps the design failures met while the channel was built, with cause and fix.

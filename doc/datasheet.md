# impscf datasheet

impscf is the battery-voltage filter channel of a fuel gauge, delivered as a hard macro for SKY130 with 1.8 V devices only. It is a single-ended, parasitic-insensitive switched-capacitor damped integrator that gives a first-order low-pass with a gain of −1 around a 0.9 V common mode and a 2.0 kHz corner at a 256 kHz clock. A 6-bit current trim in the OTA's first stage cancels the offset. The production tester sets it through the on-chip trim controller trim_ctrl, the code is stored in fuses, and trim_ctrl loads it again at every power-up. The code then stays fixed over supply and temperature.

The transfer function is set by capacitor ratios and the clock alone. With C2 = C3 = 200 fF and CA = 4 pF,

    H(z) = −C2 / (CA (1 − z⁻¹) + C3)

so the DC gain is −C2/C3 = −1 and the pole sits at z = CA/(CA + C3) = 20/21, which is 1.988 kHz at 256 kHz.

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
                                                                      ^
    clk, rst_n, trim_mode, above -- trim_ctrl ------------------------+  done
    fuse_code[5:0], fuse_valid ----------^
```

| Block | Contents |
|---|---|
| impscf_sc | six low-threshold transmission gates and a 100 fF cap_mim_m3_1 array (C2, C3 of two units, CA of 40) |
| impscf_ota | two-stage Miller OTA with nulling resistor and the 6-bit sign-magnitude trim DAC |
| impscf_bias | constant-gm bias and the V-to-I converter that sets the DAC's reference current |
| impscf_clkgen | non-overlapping generator for φ1, φ1d, φ2, φ2d and their complements |
| trim_ctrl | synthesisable successive-approximation controller for the tester (sky130hd cells) |

φ1 is high while CLK is high. VOUT is valid at the end of φ1, that is, just before each falling edge of CLK.

## Pins

The channel macro and trim_ctrl are separate blocks. trim_ctrl drives TRIM[5:0] of the channel, and the tester reaches its inputs through the chip's test port.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | one supply |
| VIN | input | 0.5 to 1.3 V | divided battery voltage, through 10 kΩ |
| VCM | input | 0.9 V | common mode, drives gates and switched capacitors only |
| VOUT | output | VCM − (VIN − VCM) | low-pass output, 2 pF load, valid at the end of φ1 |
| CLK | input | 256 kHz, 50 % duty, 0 to VDD | sampling clock, also the clock of trim_ctrl |
| TRIM[5:0] | input | static, 0 to VDD | trim code; code 32 is zero trim and a higher code raises VOUT |

## trim_ctrl interface

trim_ctrl (`rtl/trim_ctrl.sv`) is one clock domain on the rising edge of CLK. rst_n resets it at once and is released on CLK through a two-flop synchronizer inside the block, so you can drive rst_n from the power-on reset with no relation to CLK.

| Port | Width | Direction | Description |
|---|---|---|---|
| clk | 1 | input | CLK of the channel |
| rst_n | 1 | input | reset, active low, asynchronous. Sets trim = 32 and done = 0 at once, and is released through the synchronizer |
| trim_mode | 1 | input | a rising edge sampled on clk starts a search at code 32, unless a valid stored code has loaded. Low before done stops the search and returns the code to 32 |
| above | 1 | input | sampled on the decision edge. 1 clears the trial bit |
| fuse_code | 6 | input | stored trim code, read on the first edge out of reset |
| fuse_valid | 1 | input | high when fuse_code holds a programmed code. Locks trim mode out, and must be driven before reset is released |
| trim | 6 | output | code to the trim DAC, held outside a search |
| done | 1 | output | asserted with the sixth decision and held until the next search starts |

| Parameter | Value | Meaning |
|---|---|---|
| FIRST_WAIT | 240 | clock cycles from trim-mode entry to the first decision |
| NEXT_WAIT | 125 | clock cycles from a code change to the next decision |

Reset sets the code to 32. Count the rising edges of CLK from the first one after rst_n rises, as edge 0. Edges 0 and 1 clock the synchronizer, and edge 2 is the first edge out of reset. If rst_n rises within the synchronizer's recovery window of edge 0, the release can be taken one edge later, and the first edge out of reset is edge 3. Until then the code is 32 and done is low.

On the first edge out of reset trim_ctrl reads the fuses, whatever trim_mode is. If fuse_valid is high it loads fuse_code, and trim mode is locked out until the next reset. A trim_mode that floats high or glitches in your application then leaves the stored code on TRIM. If fuse_valid is low the code stays at 32. After that edge the fuse inputs are ignored until the next reset. An unknown fuse_valid gives an unknown code in simulation, so an undriven fuse input shows in your chip-level simulation.

Tie trim_mode low in your application. The lockout holds only on a die whose fuses are programmed, so on an unprogrammed die a trim_mode held high would run a search on whatever VIN is and keep its code until the next reset.

On a die with fuse_valid low, the clock edge that sees trim_mode rise, or the first edge out of reset if trim_mode is already high there, is the entry edge. trim_ctrl sets the code to 32 with bit 5 as the first trial. At each decision the trial bit is cleared when above is 1, the next lower bit is set as the new trial, and the wait restarts. After the bit-0 decision the code is final and done is asserted. If trim_mode falls before done, the search stops and the code returns to 32. If it falls after done, the found code stays until the next reset. A new rising edge of trim_mode starts a new search at 32.

Note that in a two-state simulator that starts every flop at zero (Verilator), trim and done take their reset values on the first clock edge with rst_n low, not when rst_n falls, unless the clock has run before the first reset.

## Production trim

The tester runs the trim at 27 °C and 1.8 V with VIN held at VCM, on a die whose fuses are not programmed (fuse_valid low). The steps are:

1. Hold rst_n low for at least one CLK period, then release it. TRIM is 32.
2. Raise trim_mode. The first rising edge of CLK that sees it high is edge 0 of the search. If trim_mode is already high when rst_n rises, edge 0 is the third rising edge of CLK after the release (the fourth if the release falls within the synchronizer's recovery window).
3. Compare VOUT with VCM + 0.22 mV (half a nominal trim step) at the end of φ1 of every cycle, and present the result on above before the next rising edge of CLK. The comparison must be accurate to 70 µV, the share of the trimmed-offset budget that is left for it (see Production trim in the README).
4. Wait for done, then lower trim_mode. The code stays as set. Read it from TRIM[5:0] while done is high. If you lower trim_mode before done, TRIM returns to 32 and you must start again from step 2.
5. Program that code into the fuses with the valid bit set.

At every power-up the chip presents the fuse contents on fuse_code with fuse_valid high at reset release, and trim_ctrl loads the code on the first edge out of reset and locks trim mode out. A die whose fuses are not programmed has fuse_valid low and runs at code 32, untrimmed.

| Decision | Clock edge after entry | Trial code set before it | Time after entry at 256 kHz |
|---|---|---|---|
| 1 (bit 5) | 240 | 32 | 0.94 ms |
| 2 (bit 4) | 365 | 16 or 48 | 1.43 ms |
| 3 (bit 3) | 490 | | 1.91 ms |
| 4 (bit 2) | 615 | | 2.40 ms |
| 5 (bit 1) | 740 | | 2.89 ms |
| 6 (bit 0) | 865 | | 3.38 ms |

The first wait lets VOUT settle to 3.3 µV from a 400 mV start, and each later wait to 18 µV of an 8 mV code change. CA is never reset, so each decision starts from the state that the previous code left.

## Electrical characteristics

Every figure in the table is from the CI run of commit a49694e (`.ci/run` on a clean clone with an empty HOME, 2026-12-26, 8 cores), on the macro that ships. "Extracted" means that every cell was simulated from its C-only extraction, impscf_bias with its core fingers merged into the schematic's two multi-finger instances, with the macro's own wire loads on the nets between the cells. That run met every row and caught every planted fault. Its verdict was SIGNOFF FAIL only because the trim step over mismatch, then listed as pending, was met, and signoff refuses a pending row that nothing fails. The CI run of commit c400ee1 ran the same benches on the same netlists with that row taken out of the pending list and ended SIGNOFF PASS. The corners are tt (27 °C, 1.8 V), ss (−40 °C, 1.62 V, high R and C) and ff (85 °C, 1.98 V, low R and C).

| Parameter | Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| DC gain | `dc_gain` | −1.005 to −0.995 V/V | −0.99975 | −0.99993 | −0.99979 | extracted, `step` |
| Corner frequency | `corner_frequency` | 1900 to 2100 Hz | 1983.89 | 1984.42 | 1983.28 | extracted, `step` |
| Gain at 2 kHz, typical | `function_typical` | 0.685 to 0.728 V/V | 0.70427 | | | extracted, `sine` |
| Gain at 2 kHz, every corner | `function` | 0.685 to 0.728 V/V | 0.70427 | 0.70435 | 0.70419 | extracted, `sine` |
| Supply current | `supply_current` | ≤ 150 µA | 56.80 | | | extracted, `step` |
| Offset before trim, 6 samples | `offset_untrimmed` | reported | −0.017 to +1.308 mV | −0.010 to +1.343 mV | −0.041 to +1.312 mV | extracted, `trim` |
| Offset after trim, largest over 1.62 to 1.98 V and −40 to 85 °C, 6 samples | `offset_trimmed` | ≤ 1.0 mV | 0.311 | 0.295 | 0.235 | extracted, `trim` |
| Trim search against the accurate reading at the chosen code, 6 samples (the project's own row) | `trim_search_error` | ≤ 70 µV | 6.2 | 25.9 | 3.5 | extracted, `trim` |
| Trim range down (code 32 to 0) | `trim_range_down` | ≥ 12 mV | 13.45 | 14.04 | 13.26 | extracted, `trimrange` |
| Trim range up (code 32 to 63) | `trim_range_up` | ≥ 12 mV | 13.19 | 13.85 | 13.00 | extracted, `trimrange` |
| Largest trim step | `trim_step` | ≤ 0.5 mV | 0.435 | 0.456 | 0.419 | extracted, `trimrange` |
| Least trim range, down or up, over 12 mismatch samples (the project's own rows) | `trim_range_down_mismatch`, `trim_range_up_mismatch` | ≥ 12 mV | 13.08 | 13.74 | 12.88 | extracted, `dacscale` |
| Largest trim step over 12 mismatch samples (the project's own row) | `trim_step_mismatch` | ≤ 0.5 mV | 0.460 | 0.496 | 0.446 | extracted, `dacscale` |
| Output noise to 128 kHz, an estimate | `output_noise` | ≤ 150 µV rms | 109.6 | 93.4 | 124.8 | extracted `.noise` with the model's kT/C, `noise` |
| OTA phase margin, phase 1 | `phase_margin_phase1` | ≥ 60° | 75.3 | 81.5 | 69.6 | extracted, `loop1` |
| OTA phase margin, phase 2 | `phase_margin_phase2` | ≥ 60° | 75.5 | 81.4 | 69.5 | extracted, `loop2` |
| Reference start-up after a 1 µs / 100 µs supply ramp | `reference_startup` | ≤ 20 µs | 0.96 / 0 | 2.22 / 0 | 0.34 / 0 | extracted, `startup` |
| Trim reference loop phase margin | `trim_reference_phase_margin` | ≥ 60° | 118.1 | 120.5 | 114.0 | extracted, `refloop` |
| Model pole against the transistors' | `model_pole` | ≤ 3 % | 0.057 | 0.017 | 0.018 | model fitted to extracted block benches, against an extracted step, `model` |
| Model DC gain (the project's own row) | `model_dc_gain` | −1.005 to −0.995 V/V | −0.99997 | −0.99993 | −0.99997 | model fitted to extracted block benches, `modelgain` |
| THD at 0.8 Vpp and 200 Hz (stretch) | `thd_model` | ≤ −70 dB | −102.5 | −91.0 | −107.5 | model, `model` |
| Failed checks of the trim logic bench | `logic_bench` | 0 | 0 | | | RTL in Verilator, `logicsim` |
| Unknown outputs after reset | `logic_reset` | 0 | 0 | | | RTL in Icarus, `logicreset` |
| Router violations | `logic_routed` | 0 | 0 | | | routed trim_ctrl, `flow` |
| Worst setup slack, slow and fast corners, 5 % derate | `logic_setup_slack` | ≥ 0 ns | 4.548 | | | routed trim_ctrl with its SPEF, `flow` |
| Worst hold slack, slow and fast corners, 5 % derate | `logic_hold_slack` | ≥ 0 ns | 0.219 | | | routed trim_ctrl with its SPEF, `flow` |
| Worst recovery slack of the synchronized reset (the project's own row) | `logic_recovery_slack` | ≥ 0 ns | 18.785 | | | routed trim_ctrl with its SPEF, `flow` |
| Worst removal slack of the synchronized reset (the project's own row) | `logic_removal_slack` | ≥ 0 ns | 0.151 | | | routed trim_ctrl with its SPEF, `flow` |

The logic rows are judged once, under the tt column, because the Verilator and Icarus benches see no process corner and the flow times its own slow (ss, −40 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) sky130hd libraries. The clock of trim_ctrl is constrained at 20 ns, so its slack measures the logic and not the channel's 3.9 µs clock. The mismatch rows give the least range and the largest step over signoff's mismatch samples 1 to 12 at each corner. A start-up of 0 µs means that the reference was settled before the 100 µs ramp ended. Supply current binds at tt only. The noise figure is an estimate, because ngspice has no periodic noise analysis.

trim_ctrl synthesises to 119 sky130hd cells (26 flip-flops, 1,316 µm² of cells) and is routed in a 70 × 70 µm block at 65 % utilisation (the flow of the CI run of commit 9d2afbe). Its RTL and flow set-up have not changed since, and the CI run of commit a49694e gave the same slacks.

## Curves

The curves were drawn before impscf_bias and impscf_clkgen were drawn, and each names its commit. In them, "extracted core" means that impscf_ota and impscf_sc were simulated from their C-only extraction and impscf_bias and impscf_clkgen from their schematics.

### Step response

A 0.2 V step on VIN, sampled at the end of φ1. The model (line) is fitted to block benches of the extracted core at the same corner, with C2, C3 and CA taken from the charge that the array bench moves per volt, and the transistor samples (points) are a 50-period step of the whole extracted core. Both come from `make model CORNER=tt|ss|ff` on commit 87131cc, whose model and block benches are those of this release.

![Step response at tt](img/model_step_tt.png)

![Step response at ss](img/model_step_ss.png)

![Step response at ff](img/model_step_ff.png)

### Frequency response

The model's response about VCM from 10 Hz to 128 kHz, with the ideal H(z) of pole 20/21 for comparison. The round points are the transistors' step fit (gain and pole) evaluated as a first-order section, and the square points are sine runs of the extracted core at tt, seed 1, at 1, 2, 4, 8 and 16 kHz (`make response`). The model column and the plot are from `make model CORNER=tt` on commit 59624be, when the model still read C2, C3 and CA from the netlist. They were not redrawn, because the array bench's capacitors agree with the netlist's within 0.005 % at tt.

| Frequency | Ideal H(z) | Model, tt | Transistors, tt, seed 1 |
|---|---|---|---|
| 1 kHz | 0.8934 | 0.8929 | 0.8921 |
| 2 kHz | 0.7050 | 0.7043 | 0.7036 |
| 4 kHz | 0.4452 | 0.4445 | 0.4442 |
| 8 kHz | 0.2415 | 0.2411 | 0.2411 |
| 16 kHz | 0.1241 | 0.1238 | 0.1242 |

The gains are magnitudes in V/V. The transistors sit 0.1 to 0.2 % below the ideal response up to 8 kHz, as the extracted array's wiring puts CA about 0.2 % above 20 C3.

![Frequency response](img/frequency_response.png)

### Noise by contributor

The model's output noise to 128 kHz at tt, split by contributor. The kT/C terms of C2 and C3 are sampled in both phases, and the OTA parts are its input-referred density from `.noise`, folded by sampling. This is an estimate, from `make model CORNER=tt` and `make modelplots` on commit b8415c0. The plot was drawn with the model of commit 59624be and gives the same figures to the digits shown.

| Contributor | Output noise (µV rms) |
|---|---|
| kT/C of C2 | 31.1 |
| kT/C of C3 | 31.1 |
| OTA broadband | 92.6 |
| OTA 1/f | 38.5 |
| Total | 109.5 |

![Noise by contributor](img/noise_contributors.png)

### Offset before and after trim

The production trim on 1000 model dies at tt, dies drawn with the fixed seed 2027. Each die's OTA offset and trim weights are drawn from a population fitted to 100 mismatch draws of the channel's own short bench at tt, 27 °C and 1.8 V (signoff samples 1 to 100 of `signoff sim crossings/impscf_trimwindow.toml dacscale --corner tt_27C_1v80`, commit 5c978c6, extracted impscf_ota and impscf_sc): an offset σ of 0.921 mV at the OTA's input, a 1.50 % spread of the DAC's common scale and a 1.06 % spread of its upper half against its lower half. The model trims each die at 27 °C and 1.8 V, then reads it again at 1.62 and 1.98 V and at −40 and 85 °C. The markers are the mismatch samples of the trim bench at tt on the extracted core, whose first sample was trimmed by trim_ctrl itself.

| Figure | Model, 1000 dies | Transistors, 6 samples |
|---|---|---|
| Offset before trim, σ | 2.03 mV | 0.46 mV |
| Offset before trim, largest | 5.91 mV | 1.39 mV |
| Offset after trim, largest over supply and temperature | 0.527 mV | 0.330 mV |
| Dies above 1 mV after trim | none | none |

The model column and the model's dies in the plot are from `make model CORNER=tt` on commit 5c978c6 with the population above, drawn by `scripts/model_plots.py figures`. The transistor column and the markers are the six tt samples of the trim bench in the CI run of commit be24c30, on the changed bias. That run failed rows on numerical kicks of the transient (Design notes, CI run on the changed bias), and its third tt sample is the one whose search missed the search-error row, though its trimmed offset was read at 1e-4 as on every sample. Six samples set a σ only roughly, so the model's σ, fitted to 100 draws, is the one to use.

The model's spread of the trim range and the largest step stands beside the transistors' over the same 100 draws in the table below, at the channel output (`make model CORNER=tt` and `make modelspread DRAWS_CORNER=ss_m40C_1v62`, model fitted to those draws).

| Figure | Corner | Transistors, mean and σ | Model, mean and σ | Transistors, least or largest | Model, 1st or 99th percentile |
|---|---|---|---|---|---|
| Trim range down | tt | 13.476, 0.197 mV | 13.504, 0.213 mV | least 12.952 mV | 13.010 mV |
| Trim range up | tt | 13.234, 0.227 mV | 13.223, 0.211 mV | least 12.676 mV | 12.745 mV |
| Largest trim step | tt | 0.4352, 0.0093 mV | 0.4347, 0.0082 mV | largest 0.4661 mV | 0.4553 mV |
| Trim range down | ss | 14.081, 0.241 mV | 14.127, 0.263 mV | least 13.478 mV | 13.522 mV |
| Trim range up | ss | 13.911, 0.285 mV | 13.888, 0.262 mV | least 13.255 mV | 13.291 mV |
| Largest trim step | ss | 0.4597, 0.0122 mV | 0.4589, 0.0105 mV | largest 0.5028 mV | 0.4864 mV |

At ss one of the 100 draws steps by more than the 0.5 mV limit, between codes 47 and 48, where the units' mismatch at the DAC's major carry adds to the step (README, Trim window over mismatch).

![Offset before and after trim](img/offset_trim.png)

## Layout

The channel is delivered as one hard macro of 265.2 × 293.4 µm, with its pins on metal at the left and right edges and a LEF abstract (`build/lef/impscf.lef`) that you can place in a block. Two met5 rails carry VDD and VSS across the macro, and you can join them at either end. The abstract obstructs every metal layer over the whole macro, so route around it. trim_ctrl is not part of the macro; it is routed as a block of its own by the OpenROAD flow and drives the TRIM pins.

| Pin | Edge | Layer | Position (µm, from the lower left corner) |
|---|---|---|---|
| VDD | left and right | met5 | y = 157.0 to 160.0 |
| VSS | left and right | met5 | y = 161.6 to 164.6 |
| VCM | right | met2 | y = 159.5 |
| VOUT | right | met3 | y = 167.5 |
| VIN | right | met2 | y = 183.7 |
| CLK | right | met3 | y = 226.7 |
| TRIM0 to TRIM5 | left | met4 | y = 120.5 (TRIM0) to 128.0 (TRIM5), 1.5 apart |

| Cell | Size | Contents |
|---|---|---|
| impscf_ota | 260 × 157 µm | input pair in two cross-coupled rows with dummies, IB mirror with its reference at the centroid of the tail and sink fingers, load and second stage in three rows on one centroid, DAC array of 13 × 4 units with a dummy ring, CB and CC over the DAC |
| impscf_sc | 103.4 × 92.0 µm | 8 × 10 MIM grid with C2 and C3 as a mirrored quad at the centre, CA around it, switch row under a grounded met3 shield |
| impscf_bias | 123.0 × 124.4 µm | constant-gm nfets in 5 rows of 13 fingers on one centroid, 22 pfets in their own guard rings in one row over their degeneration array of 132 res_high_po units, R_B, R_T and RM in one mirrored 17-unit row, amplifier and start-up on the VSS rail, CS and CM as MIM plates |
| impscf_clkgen | 42.4 × 18.2 µm | the two phase paths as mirror images about the input buffer, gates in one row and the long-channel delay inverters in a second, the four 4 × 4 µm MIM delay loads along the bottom edge, the eight phases leaving the top edge on met3 |

The macro passes DRC, LVS against `cells/impscf.spice`, extraction and the LEF check in `signoff run signoff/impscf_macro.toml` (commit 1df5e30). In phase 1 the closed loop from VCM to VOUT of the extracted macro does not peak at any corner (limit 0.28 dB, from the 60° margin), with a gain of 1.089 at 1 kHz and tt.

![impscf macro layout](img/impscf_layout.png)

![impscf_ota layout](img/impscf_ota_layout.png)

![impscf_sc layout](img/impscf_sc_layout.png)

![impscf_bias layout](img/impscf_bias_layout.png)

![impscf_clkgen layout](img/impscf_clkgen_layout.png)

The pictures are drawn by `make plots` from the GDS that the layout scripts write.

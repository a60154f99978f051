# todzero

todzero is a ratiometric piezoresistive pressure channel for a tyre-pressure sensor chip on IHP SG13G2. It turns a bridge into a calibrated 12-bit code in one 6.4 ms conversion and draws at most 60 uA. The analog circuit runs on sg13_hv devices from a 2.1 to 3.6 V battery, and the logic on sg13g2_stdcell at 1.2 V, from -40 to 125 C. A correlated-double-sampling switched-capacitor amplifier feeds a cascade of two first-order incremental delta-sigma stages, whose offsets cancel through a polarity reversal halfway through each conversion. A shorted-input conversion at every wake-up measures what is left, and the sequencer subtracts it.

```
 bridge ─┬─ INP/INN ─► input mux ─► SC amplifier (CDS, G = 16/20/24) ─► out swap ─┐
         └─ REFP/REFN (excitation sense) ──────────────┐                          │
                                                      ▼                          ▼
          comparator 2 ◄─ integrator 2 ◄── V1 ── integrator 1 ◄── Cs1, Cref1 (REFP/REFN)
              └─ D2                                 comparator 1 ─ D1
 D1, D2 ─► down shifters ─► sequencer (VDDL) ─► level shifters ─► clock generator ─► phases
 bias generator (constant gm on rppd, start-up, PD) and VCM divider feed every OTA
```

## Results

The channel is built on first-cut transistors with the first integrator drawn, and converts in ngspice with the sequencer in the loop. The offset, zero-code and residue rows come from the clean-clone CI run of commit 49952f4 (2026-12-24), the INL and V2 rows from `signoff sim` runs of `model_inl` on the same cells, and, unless a row says otherwise, every other figure from the CI run on commit be297fa (`make test` in a clean clone, 2026-12-24: `signoff run signoff/int1.toml` and `signoff/todzero.toml`). "Drawn" means that the bench holds the extracted int_ota, int1_cap and int1_sw and the schematics of every other cell. The whole-channel figures come from sequential whole runs (attempt 5, `make channel`) on the same netlists. CI now judges them on the channel bench split by conversion, whose first CI run lost its codes to the stop fault described under Open items. Every open row is in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| offset_cancelled, 10 seeds a corner, worst of gains 16 and 24 | within 50 uV | 17.1 to 23.3 uV | 8.5 to 14.5 uV | 22.0 to 29.2 uV over 4 seeds (22.0 to 31.4 uV over 10 on be297fa) | drawn | offset |
| the same at gain 24 | reported | 10.6 to 14.8 uV | 5.8 to 9.1 uV | 13.8 to 20.3 uV | drawn | offset |
| the channel's raw offset predicted from the same runs (`offset_channel_uv`, halves of 32, worst gain) | 15 uV/V budget | 19.9 to 25.6 uV | 10.4 to 16.1 uV | 25.6 to 35.0 uV | drawn | offset |
| channel_tt, whole run outside CI (attempt 5) | within 12 LSB of the ideal code | 7 LSB (met), code 3584 against 3577 | | | drawn | channel |
| channel, whole runs outside CI (attempt 5) | within 20 LSB | 7 LSB (met), the same run | 7 LSB (met), code 3584 | 7 LSB (met), code 3584 | drawn | channel |
| exact D - Doff of the bridge conversion (ideal 462.09) | 0.05% gain error budget | 461.24 (-0.18%) | 461.12 (-0.21%) | 461.04 (-0.23%) | drawn | channel |
| exact raw offset of the shorted-input conversion (reported) | 15 uV/V budget | +20.8 uV (6.9 uV/V) | +14.0 uV (6.7 uV/V) | +28.3 uV (7.9 uV/V) | drawn | channel |
| channel_offset_raw (stretch) | reported | | 3 LSB | 3 LSB | drawn | channel |
| supply_current | at most 60 uA | 24.0 uA (met) | 17.4 uA (not judged) | 35.0 uA (not judged) | drawn | channel |
| channel_tt and channel in attempt 4, first drawn cut | 12 and 20 LSB | 13 LSB, code 3590, exact D - Doff 463.24 (+0.25%) | 13 LSB, 463.00 (+0.20%) | 13 LSB, 463.26 (+0.25%) | drawn | channel |
| gain_error at gains 16, 20 and 24 | within 0.5% | -0.0003% worst | 0.0063% worst (gain 16) | -0.0035% worst | schematic | gain |
| channel gain error before calibration, predicted from the integrator steps (gain 20, halves of 32) | 0.05% budget | -0.089% (missed) | not run on the present cells | -0.115% (missed) | drawn | loop_gain |
| int_ota_gain | at least 66 dB | 81.9 dB (not judged) | 82.5 dB | 80.3 dB (not judged) | drawn | int_ota_ac |
| int_ota_pm | at least 55 deg | 94.2 deg | 102.7 deg | 94.0 deg | drawn | int_ota_ac |
| int_ota_drawn (`signoff/int1.toml`) | at least 55 deg | 94.2 deg | 102.7 deg | 94.0 deg | drawn cells alone | int1 `int_ota_ac` |
| amp_ota_pm | at least 55 deg | 80.0 deg | 80.0 deg | 81.4 deg | schematic | amp_ota_ac |
| bias_startup | at most 100 us | 1.51 us | 1.68 us | 1.47 us | schematic | bias_start |
| clock_non_overlap | at least 50 ns | 88.1 ns | 151.8 ns | 82.2 ns | schematic | clocks |
| clock_bottom_plate_delay | at least 30 ns | 55.9 ns | 97.9 ns | 50.4 ns | schematic | clocks |
| reset_phase1_only | at most 10 mV | 8.9 uV | 5.2 uV | 10.8 uV | schematic | clocks |
| strobe_lead | at least 30 ns | 87.6 ns | 151.4 ns | 81.9 ns | schematic | clocks |
| strobe_after_open | at least 0 ns | 63.6 ns | 110.5 ns | 57.3 ns | schematic | clocks |
| powerdown_current (stretch) | at most 50 nA | | | 2.0 nA, bias_gen alone | schematic | powerdown |
| noise (stretch) | at most 3 uV rms | 4.3 uV at gain 16, estimated from .noise (missed) | | | schematic | noise |
| zero_code_calibrated, 10 seeds a corner, worst of gains 16, 20 and 24 | within 2 LSB | -2 to +2 LSB (met) | -2 to +2 LSB (met) | -2 to 0 LSB over 4 seeds, 6 cut by the time-out | model with the drawn offset run's residues | offset |
| residue difference of the two input modes, counts of the product conversion | under one count (DR31) | -0.74 to +0.41 (g16), +0.05 to +0.14 (g20), -0.27 to +0.03 (g24) | -1.16 to +0.49 (g16, missed by seed 4), -0.04 to +0.13 (g20), -0.28 to +0.09 (g24) | -0.92 to +0.29 (g16), -0.01 to +0.05 (g20), -0.34 to -0.07 (g24), 4 seeds | drawn | offset |
| inl, worst of gains 16, 20 and 24 | at most 2 LSB | 1.35 LSB (`signoff sim`) | 1.22 LSB (`signoff sim`) | not run | model from block runs | model_inl |
| V2 peak at gain 24, both outcomes of every tie | reported | 0.791 V, 2.79 Vr | 0.555 V, 2.80 Vr | not run | model | model_inl |
| model_agreement | within 4 LSB | no figure yet, pending (runs by `make agreement`) | | | model and drawn | channel |
| logic_failures, flow rows | 0 and no negative slack | logic bench and flow not built | | | | |

The offset figures are 7.7, 6.9 and 8.7 uV/V at the worst seed of tt, ss_cold and ff_hot, and the predicted raw offsets of the channel 8.5, 7.6 and 9.7 uV/V, under the 15 uV/V that the channel row needs and above the 5 uV/V target. The offset bench reads VCM at the end of settling at 1.497 to 1.505 V at tt (1.041 to 1.048 V at ss_cold, 1.797 to 1.806 V at ff_hot) over the ten seeds. The channel figures come from `signoff sim` runs of attempt 5 with a 240-minute time-out on the present netlists: tt on the netlists of commit 231925b, which are the same as those of be297fa (5497 CPU s), and ss_cold and ff_hot on be297fa beside its CI run (5773 and 5500 CPU s, `build/signoff/ch6_*`). At every corner the code is 3584 against the ideal 3577, 7 LSB or one step high, so channel_tt and channel are met. At ss_cold and ff_hot the shorted-input conversion gives Doff = 0 + 1 exactly as the ideal modulator does, and the bridge conversion D = 230 + 233 against 230 + 231. The exact D - Doff is 0.18% to 0.23% low, about twice the -0.089% (tt) and -0.115% (ff_hot) that `loop_gain` predicts for the same cells; the difference is not analysed yet. The exact raw offsets, +20.8, +14.0 and +28.3 uV (6.9, 6.7 and 7.9 uV/V), lie inside the ranges that the offset bench predicts over its ten seeds at each corner. In attempt 4, on the netlists of commit 1bbe0d3 (first drawn cut, comparators strobing from P1D), every corner gave Doff = +1 and D = 465 against 461, the code 3590 against 3577, 13 LSB or two steps high: the exact D - Doff was 0.20% to 0.25% high, the gain error of that cut that `loop_gain` predicted (+0.28% at tt, +0.25% at ss_cold, +0.29% at ff_hot), so channel_tt missed its 12 LSB by one step. The exact raw offset at tt in attempt 4, +21.23 uV, is 1.71 uV from the +19.52 uV that the offset bench predicts for the same conversion at gain 20 (see Benches). In attempt 3, on the netlists of commit 3dabac3, the bridge conversion at tt had gone wrong: D was 216 in the first half against 230, and V2 held 2.85 V after the final strobe. A whole run at ss_cold on those netlists (4411 CPU s, stopped with "timestep too small" at 5.21 ms) showed the cause: the comparators strobed as P2 closed, Cs2 loading V1 through the P2 switches pulled V1 across zero before comparator 1 had decided, so comparator 1 took +0.233 V as negative and V1 ran between +0.23 and +0.47 V, which integrator 2 integrated to its rail. STB now comes from P1D, about 80 ns ahead of P2 at every corner. After that CI run the int1_sw layout was changed (merge commit 9cea3e9): VSS shields around the OTA input lines and between each top-plate line and its Cs bottom-plate line, a CSB spur and dummy pairs (see Gain error). Attempt 5 and the CI run on commit be297fa are on those cells, and `signoff/int1.toml` gives SIGNOFF PASS on them. The `channel_offset_raw` figure of the tt run of attempt 5 was not recorded, so that cell is empty. Before the comparator fix (attempt 2, previous clock generator) the same bench gave 33 LSB at tt, with Doff = -5 and a raw offset of -51.6 uV. The three planted faults of the circuits are caught in CI: `crossed_input_unit` (`tests/faults/int1_crossed_input.patch`) fails LVS in `signoff/int1.toml`, `rst1_ungated` fails `reset_phase1_only`, and `amp_zero_short_at_pins` (`tests/faults/amp_zero_short_at_pins.patch`, the amplifier's ZERO short moved to the input pins) moves the model's zero code to -55 LSB, which `signoff sim` of the offset bench at tt on two seeds reports as a miss of `zero_code_calibrated` (caught in the clean-clone CI run of commit 49952f4).

## Design

The amplifier is a correlated-double-sampling switched-capacitor stage on a two-stage Miller OTA (`amp_ota`, `amp_sc`), after "All switched-capacitor realized piezoresistive pressure sensor interface chip for automotive TPMS" (Chen, Zhu, Huang, Cheng), section 2.1. In phase 1 the Cs array (16, 20 or 24 units of 1.4 pF per side) samples the bridge while the holding capacitor C3 stays across the OTA, so the OTA offset is stored on the Cs array at a feedback factor near 1/(G+1). In phase 2 the Cs bottom plates are shorted and the charge moves onto Cf (one unit). REVA swaps the input mux and the output, so the signal keeps its sign and the offset reverses. ZERO opens the INP series switch and shorts the internal inputs to INN.

Each integrator is a folded-cascode OTA (`int_ota`) with switched-capacitor common-mode feedback, an input and output chopper driven by REVI, and a common-centroid array of unit MIM capacitors (`int1_cap`, `int2_cap`). Cs = Ci = 53 units and Cref = 4 units (5 at gain 24), so the reference is Vr = (REFP - REFN) x Cref/53 and a1 = b = 1. The DAC polarity comes from the comparator's SR latch, gated by phase 1 in the VDDA domain. Each comparator (`comp`) is a dynamic latch with an SR latch. FORCE steers the strobe of the reset cycle to +1 through a device beside the INP input, and the latch holds that decision through the first integration. FORCE never acts on the latch itself, because it arrives about 10 ns after the falling CLK edge, while the DAC and reset switches of phase 1 are still closed.

The clock block (`ls_up`, `clk_gen`, `ls_down`) shifts the 1.2 V sequencer outputs to VDDA and makes non-overlapping phases with delayed bottom-plate copies. Each phase has one timing element, a long-channel inverter into a 600 fF MIM node, whose pull-down sets the non-overlap and whose pull-up sets the bottom-plate delay. A phase and its delayed copy close together, and on the opening edge the delayed copy follows one ramp later, so each clock edge makes three switching events. The comparators strobe when P1D opens and reset when it closes, so they decide after both integrators have stopped integrating and before P2 connects Cs2 to V1. The cross-coupling takes its feedback from the delayed copies. REV reaches the amplifier at once and the integrators at the start of the next phase 1, and RST1 and RST2 are latched in phase 2 and close the reset switches in phase 1 only. Integrator 2's charge transfer is suppressed in every reset cycle, with the RST1 gating applied ahead of its timing element. The bias generator (`bias_gen`) is a constant-gm reference on rppd with a start-up circuit and a power-down, and it makes VCM from a switched rhigh divider with 5 pF of decoupling.

## Layout

The first integrator is drawn. `layout/int1.tcl` places and wires its three leaf cells in Magic with the kit's device generators (`make layout`, GDS under `build/layout/`), and `signoff run signoff/int1.toml` checks them with the kit's KLayout DRC deck and Magic and netgen LVS. Every other configuration simulates these cells as extracted by Magic, with coupling capacitance.

| cell | area | arrangement |
|---|---|---|
| int_ota | 5359 um2 | NMOS row and PMOS row facing a channel of one Metal4 line a net; input pair, folding sources and CMFB sinks in ABBA common centroid with dummies at each end; clock lines behind a VSS shield; the four 8.1 um CMFB capacitors beside the PMOS row |
| int1_cap | 18217 um2 | 9 by 26 unit MIM capacitors (5 um) in a ring of dummies, P side mirrored into N side; one TopMetal1 strap a column, bottom plates joined on Metal5 into at most two runs a column, each leaving on a Metal3 riser to a Metal4 bus outside the ring; Cref at the center line between Cs plates |
| int1_sw | 7356 um2 | two rows mirrored about their centers, decision logic and reference switches at the outer edges behind a dummy; dummy pairs between the top-plate, reset, input chopper, output chopper and settling switches; channel lines nested so that each P line has the mirror of its neighbours beside its N partner; OTA input lines between VSS shields; a VSS shield between each top-plate line and its Cs bottom-plate line, whose last 32 um carry that bottom-plate net |

The array's column pattern is written by `scripts/int1_cap_sch.tcl` into `xschem/int1_cap.sch`, and the layout script reads each unit's place from the instance names of that netlist. Nothing from the reference plates couples to a summing or top-plate node by more than 0.4 fF beyond what its own units carry, because such coupling adds directly to Cref. The wiring coupling between bottom and top plates must stand in the ratio of the capacitors themselves (Cs1 to Cref1 as 53 to 4). In the extracted cells Cs1 carries 33.4 to 33.5 fF and Cref1 2.52 to 2.53 fF on each side, counted as the coupling of the own bottom plate to the top plate less that of the opposite bottom plate. The array alone gives Cs1 4.0 fF too little, and the CSB spur beside the TOP line of int1_sw supplies it, so if you change either cell you must extract both and set the spur length again. `doc/int1_layout.png` shows the three cells (`make doc/int1_layout.png`).

![first integrator](doc/int1_layout.png)

## Conversion

A conversion is 128 cycles of 50 us in two halves of 64. The sequencer changes its outputs at falling CLK edges and samples D1 and D2 at rising edges.

| cycle of a half | integrator 1 | integrator 2 | sequencer |
|---|---|---|---|
| 1, reset | RST1; REV reaches it in the second half | RST2 in the first half, idle in the second | raises FORCE1 (and FORCE2 in the first half) for cycle 2 |
| 2 | first integration, forced +1 | integrates the reset V1, forced +1 in the first half | counts +1 for each forced decision |
| 3 to 63 | integrates | integrates | counts D1 x (64 - cycle) and D2 |
| 64, tail | result discarded by the next reset | integrates the last V1 | counts D2; after the second half also the strobe on the final V2 |

The code is 2048 + round(K (D - Doff)), clamped to 0 to 4095, with K = (Cref/53) / (G x M x 1.2207e-6) and M = (H - 2)(H - 1) for halves of H cycles (3906 for the product, 930 for halves of 32). Doff is D of the shorted-input conversion that follows every wake-up. `scripts/ideal_code.tcl` gives the code of an ideal modulator for the same sequence.

## Channel ports

| port | direction | domain | function |
|---|---|---|---|
| INP, INN | in | analog | bridge outputs, common mode VDDA/2, 2.5 kOhm source |
| REFP, REFN | in | analog | bridge excitation, sensed at the bridge top and bottom |
| VDDA, VSS | supply | | battery and ground |
| VDDL | supply | | 1.2 V logic |
| CLK | in | VDDL | 20 kHz phase clock, high in phase 1 |
| PD | in | VDDL | power-down, active high |
| SETTLE | in | VDDL | wake-up settling: OTA inputs at VCM, each OTA's outputs shorted together |
| ZERO | in | VDDL | shorted input for calibration |
| REV | in | VDDL | reversal state, 1 in the second half |
| RST1, RST2 | in | VDDL | integrator resets, applied in phase 1 only |
| FORCE1, FORCE2 | in | VDDL | steer that comparator's next strobe to +1, whatever its input |
| G20, G24 | in | VDDL | gain: none = 16, G20 = 20, G20 and G24 = 24 |
| D1, D2 | out | VDDL | comparator decisions |

SETTLE is a port of its own because no other sequencer output marks the settling cycles. Nothing in the channel draws DC current from VCM, whose source resistance is about 1.9 MOhm.

## Sequencer

`rtl/sequencer.sv` runs on the 20 kHz bench clock in the VDDL domain. Its parameter HALF is 64 for the product and 32 in the channel bench.

| port | direction | function |
|---|---|---|
| clk, rst_n | in | bench clock and asynchronous reset |
| wake | in | leaves power-down, settles for 8 cycles, converts a shorted input, then converts the bridge while it stays high |
| zero_check | in | converts a shorted input after calibration, for the offset after calibration |
| gain[1:0] | in | 0 = 16, 1 = 20, 2 = 24 |
| d1, d2 | in | comparator decisions |
| phase_clk, pd, settle, zero, rev, rst1, rst2, force1, force2, g20, g24 | out | channel controls |
| valid | out | one cycle after each conversion's final strobe |
| code[11:0], over | out | calibrated code and the over-range flag |
| offset_first_raw, offset_second_raw, offset_raw | out | K x D of each half and of the conversion, in LSB, before calibration |
| offset_first_cal, offset_second_cal, offset_cal | out | the same after subtracting the stored shorted-input values |

## Model

The model in `model/` is a real-number SystemVerilog description of the channel, driven by `rtl/sequencer.sv` unchanged in Icarus. Each block is a file (`amplifier.sv`, `integrator1.sv`, `integrator2.sv`, `comparator.sv`, `reference.sv`, joined in `channel.sv`), and `model/bench.sv` feeds it the bridge, reads its parameter file and prints D, Doff, their unquantised values and the peak of V2. `scripts/model_run.tcl` compiles and runs it for one input. The blocks follow the phases of the transistor channel: the amplifier samples in phase 1 and amplifies in phase 2, with REVA at once, and each integrator integrates in phase 1 with REV reaching it at the start of a phase 1.

| block | equation | parameters |
|---|---|---|
| amplifier | Vout = G (1 + e_G) Vin, less the fraction m of the step from the previous output that C3 still holds | `amp_gain_error_gG`, `amp_memory_gG` |
| integrator 1 | V1 <- V1 (1 - leak) + a (1 + r) Vout - D1 (a Vr - deficit) + slope, and V1 <- reset in a reset cycle | `int1_scale_H`, `int1_ratio_error_H`, `int1_leak`; `MODE_gG_H_reset_v`, `MODE_gG_H_slope_v`, `MODE_gG_H_reference_v` |
| integrator 2 | V2 <- V2 (1 - leak) + b (1 + r) V1 - D2 b Vr + offset | `int2_scale_H`, `int2_ratio_error_H`, `int2_offset_H_v`, `int2_leak` |
| comparators | D = +1 when V >= offset, and +1 in a forced cycle | `comp1_offset_v`, `comp2_offset_v` |
| reference | Vr = Vexc Cref/53, with Cref 4 units (5 at gain 24) | `vexc_v` |

H is the OTA polarity (`first` or `second` half), MODE the input mode (`bridge` or `zero`), and G the gain. The bridge and shorted-input residues are separate parameters, so the calibrated zero code is their difference and is not zero by construction. Every parameter comes from block runs at the corner and seed being judged, made by the same bench that uses them, and no value is typed in or kept between runs. `scripts/model_params.tcl` runs four short decks through the bench's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: `model_amp` (the amplifier at each gain), `model_chain` (amplifier, both integrators and comparators in halves of four integrations at gain 20, entered from a shorted-input conversion as the channel is, with both bridge signs), `model_comp` (each comparator on slow ramps of both directions) and `int_ota_ac` (the OTA's DC gain, which sets the leak). The residues come from the offset deck through `scripts/offset_figure.tcl -residues`. With ideal parameters the model gives exactly the D, Doff, code and unquantised values of `scripts/ideal_code.tcl` at 33 inputs, every gain and halves of 32 and 64 (`tests/cases/model_run.tcl`).

Three benches run the model. `offset` converts a balanced bridge after a ZERO conversion at each gain (halves of 64, the product) with the residues of its own run and prints `zero_error_lsb`. It runs the model with its residues alone and every other parameter at its ideal value, because the block runs of `model_params.tcl` take 8 CPU minutes and would double each of its 30 runs. `model_inl` runs the block decks and the offset deck, then converts 33 bridge points from -2.5 to +2.5 mV/V at each gain in single noise-free conversions and prints `inl_lsb` against the best-fit line through the unclamped codes of all 33 points, and the peak of V2 over a gain-24 sweep that takes both outcomes of every exact comparator tie. `channel` at tt runs the same block decks beside its transistor processes and compares the model's calibrated codes with theirs at three inputs (`difference_lsb`).

## Gain error

The channel's D - Doff holds the input exactly only if integrator 1 meets two conditions: Cs1/Cref1 must be 53/4, and its scale, Cref1 x Vexc / (Ci1 x Vr), must be 1. The second condition matters because comparator 2 counts the sum of V1 in units of Vr, so a scale error weights the integrator-2 part of D wrongly, by an amount that follows the mean of V1 and therefore the input. The `loop_gain` bench measures both. It reads V1, V2 and the amplifier output at the end of every phase 2 and the decisions of every phase 1, and fits V1(k+1) - V1(k) = a x Vamp - beta x D1 x Vr + c for each half over both of its conversions, and V2 likewise. `scripts/loop_gain.tcl` then runs the channel's sequence at halves of 32 with the fitted steps and ideal comparators, and prints the gain error with each part alone. A step whose phase 2 holds the amplifier's reversal is left out of the fit, because the Cs1 bottom plates couple the reversed output into the held V1.

The present drawn cells give the figures below (`signoff sim` runs of `loop_gain`, costs under Bench CPU time).

| figure | tt | ff_hot |
|---|---|---|
| Cs1/Cref1 error, first and second half | -0.011%, -0.012% | -0.014%, -0.021% |
| scale of integrator 1, first and second half | -0.26%, -0.25% | -0.29%, -0.28% |
| ratio of integrator 2, worst half | -0.003% | -0.007% |
| first amplifier output of the second half | -1.17% | -1.68% |
| predicted gain error, halves of 32 | -0.089% | -0.115% |
| from Cs1/Cref1 alone | -0.012% | -0.017% |
| from the scale of integrator 1 alone | -0.039% | -0.043% |
| from integrator 2 alone | -0.0004% | -0.0008% |
| from the first amplifier output alone | -0.038% | -0.054% |

The whole channel runs of attempt 5 on these cells give an exact D - Doff 0.18%, 0.21% and 0.23% low at tt, ss_cold and ff_hot, about twice the prediction; the difference is not analysed yet.

Every wiring coupling between the bottom-plate and top-plate sides of integrator 1 adds to its capacitor, so these couplings must stand in the ratio 53 to 4 to 53 for Cs1, Cref1 and Ci1. Cref1 carries 2.53 fF, so Cs1 and Ci1 must carry 33.5 fF each. For Ci1 the coupling counts between the nodes that the choppers join to SUM and to V1, including TOP, which is joined to SUM in phase 2. Cs1 carries 33.4 to 33.5 fF. Ci1 carries 38.3 to 38.7 fF in both chopper states, of which 37.4 fF lies inside int1_cap (32.0 fF from SUM to V1 and 5.4 fF from TOP to V1), so integrator 1 is 0.25% to 0.29% short in both halves. Each femtofarad of excess on Ci1 costs about 0.05% of scale. The integrator OTA's finite gain, integrator 2 and the reference at the bridge top and bottom (ideal sources in every bench) give no part above 0.01%. The first amplifier output after the reversal is low because C3 still holds the old polarity (see Open items).

The first drawn cut gave the figures below.

| figure | tt | ss_cold | ff_hot | ff_hot, schematic cells |
|---|---|---|---|---|
| Cs1/Cref1 error, first and second half | +0.48%, +0.48% | +0.43%, +0.43% | +0.52%, +0.52% | -0.01%, -0.01% |
| scale of integrator 1, first and second half | -1.79%, -0.25% | -1.64%, -0.23% | -1.98%, -0.28% | -0.01%, -0.01% |
| ratio of integrator 2, worst half | -0.002% | -0.010% | -0.006% | +0.03% |
| first amplifier output of the second half | -1.17% | -1.12% | -1.68% | -1.67% |
| predicted gain error, halves of 32 | +0.28% | +0.25% | +0.29% | -0.06% |
| from Cs1/Cref1 alone | +0.48% | +0.43% | +0.52% | -0.01% |
| from the scale of integrator 1 alone | -0.15% | -0.14% | -0.17% | -0.002% |
| from integrator 2 alone | -0.0003% | -0.002% | -0.0006% | +0.005% |
| from the first amplifier output alone | -0.04% | -0.04% | -0.05% | -0.05% |

In the first cut Cs1 carried about 10 fF more coupling than 53/4 times that of Cref1, mostly from the CSBP line beside the TOPP line in the int1_sw channel (14.4 fF a side). In the same channel OIN ran between OOP and V1P, and OIP between V1N and OON (30 fF a side), which added about 28 fF to Ci1 with REVI = 0. The channel now has VSS shields around the OTA input lines and between each top-plate line and its Cs bottom-plate line, and int1_sw has dummy pairs between its switch groups (see Layout).

The prediction uses ideal comparators. In the bench's bridge conversion at ff_hot on the first drawn cut, comparator 1 decided -1 twice on V1 = +133 mV (0.49 Vr), where the schematic cells decide +1, so V1 reached 2 Vr. A probe of that strobe on a 2 ns grid (a cut copy of the bench, 174 CPU s) shows V1 falling from +133 mV to -28 mV while STB rises, within 12 ns of P2 closing, and coming back within 0.4 us. V2 falls by 190 mV at the same edge, under comparator 2's strobe. With a comparator-1 threshold of that size the prediction gives +0.24%, nearer the +0.18% of the whole channel. Wrong decisions alone leave D - Doff exact, but with a scale error of integrator 1 they move it, and they double the swing of V1. The part of the drawn int1 that makes this dip is not found yet, and a strobe about 0.5 us after P2 closes would avoid it.

The remaining scale error needs about 5 fF less coupling on the Ci1 columns of int1_cap. Estimated from the extraction, the same balance can also be had by giving Cref1 0.38 fF more coupling to TOP and Cs1 5.0 fF more (a longer CSB spur), so that all three carry about 38.5 fF.

The first amplifier output after the reversal needs REV at the amplifier one cycle earlier, at the falling edge of the last integration cycle of the first half, while the integrators still take it in the reset cycle. That output then feeds only the tail cycle's integration, which the reset discards. This changes the sequencer and the clock generator. A copy of the bench on the first drawn cut with the layout changes and this one emulated (the chopper couplings taken out by negative capacitors, 0.70 fF added between CRBP and TOPP and between CRBN and TOPN, REVA one cycle earlier) gives the figures below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cs1/Cref1 error, first and second half | +0.028%, +0.025% | +0.023%, +0.020% | +0.028%, +0.025% |
| scale of integrator 1, first and second half | -0.005%, 0.000% | -0.005%, -0.001% | -0.007%, -0.002% |
| first amplifier output of the second half | -0.008% | -0.006% | -0.016% |
| predicted gain error, halves of 32 | +0.025% | +0.019% | +0.025% |

## Open items

`signoff/pending` lists every row that is not met and every part that is not built, and CI prints it. The sequencer's own testbench and OpenROAD flow, the planted fault of the logic and the temperature channel are not built yet, and `model_agreement` runs only by `make agreement` (see CI schedule). The channel bench now runs one ngspice process a conversion, so channel_tt, channel and supply_current are judged in CI. Whole runs outside CI on the present cells meet them at every corner (attempt 5), and the split processes read the same V2 after the final strobe as a sequential run at tt, but the split bench has not yet given its codes in CI, because its first CI run stopped each process before its conversion was logged (`doc/failures.rst`). The channel processes miss the CPU budget of 36 s a simulated cycle (50 to 59 s beside CI), and the offset runs miss their 9 minutes at ss_cold (613 to 664 s), so each bench has `minutes` from its measured elapsed time under CI load plus 30%. The noise estimate of 4.3 uV at gain 16 misses the 3 uV stretch row, because the thermal noise of the amplifier's input pair dominates, and doubling its current and Miller capacitors gave only 3.8 uV. The first amplifier output after a reversal is 1.2% low, because C3 still holds the old polarity. The channel's gain error before calibration misses its 0.05% budget (-0.089% at tt and -0.115% at ff_hot predicted by `loop_gain`), because Ci1 carries about 5 fF too much wiring coupling in int1_cap and because of the first amplifier output (see Gain error).

The drawn first integrator leaves a residue of about 0.3 mV at V1 per integration that reversal does not cancel, because it enters after the amplifier. It sets most of the offset figure (6 to 9 uV/V at gain 16), so the 5 uV/V target needs a change to the layout of int1. The drawn first integrator also makes the reference step 0.25% to 0.29% short of Vexc x 4/53 in both REVI states (0.01% on the schematic cells), because of the same coupling on Ci1. The first drawn cut was 1.8% short while REVI was low. Because integrator 2 takes the full step, this adds about 3.7 uV at gain 20 to the raw offset of a shorted-input conversion in halves of 32. A copy of the channel deck with the previous comparator stopped with "timestep too small" in the supply ramp at tt, 2.1 V, 27 C and at tt, 3.0 V, -40 C, which are not corners of the specification. The cause is not found.

## Set-up

You need the IHP SG13G2 PDK in `$PDK_ROOT`, xschem, ngspice 45 with its Icarus co-simulation library (`ivlng`), Icarus Verilog, Magic, Tcl and the sign-off command `signoff`, which is installed on the design machines and brings its own KLayout and netgen. Only a `SIGNOFF PASS` as the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

    make channel    # converts the bench bridge at typical in one process, shorted input and bridge in sequence (about 100 CPU minutes)
    make test       # runs the script tests, then signoff run on signoff/int1.toml and signoff/todzero.toml

`make crossings` runs each block's shortest bench where the supply, process and passive ranges cross, outside CI. `doc/crossings.rst` records the runs.

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners of `signoff/todzero.limits.toml` (tt: 3.0 V, 27 C; ss_cold: 2.1 V, -40 C; ff_hot: 3.6 V, 125 C). The drawn first integrator (int_ota, int1_cap, int1_sw) is simulated as extracted from its layout, and every other cell from its xschem schematic with estimated wire loads.

| bench | what it runs | figures |
|---|---|---|
| channel | whole channel from a supply ramp and PD with the sequencer in Icarus through d_cosim, one ngspice process a conversion, side by side (`scripts/channel_bench.tcl`): the wake-up with its shorted-input conversion, and the conversion at +75% of full scale entered from the REV = 1 tail cycle of a shorted-input conversion with ZERO held, gain 20, halves of 32; at tt two more bridge inputs (-1.19e-3 and +9.9e-5) and the model's block runs beside them | `error_lsb` against `scripts/ideal_code.tcl`, `offset_raw_lsb`, `idd_ua`; D and Doff of each half beside the ideal ones and their unquantised values, codes formed from D and Doff as the sequencer forms them (`scripts/channel_error.tcl`); at tt `difference_lsb` with D, Doff and the unquantised values of model and transistors at each input (`scripts/channel_agreement.tcl`) |
| offset | amplifier, integrator 1 and comparator 1, phases from sources with the clock generator's tt timing, the DAC on the bridge top and bottom driven by comparator 1, the channel's wake-up, then 8 + 8 cycles at gain 16 and 8 + 8 at gain 24 on the balanced bridge, and four short conversions (reset and two integrations a half) with ZERO at gain 24, the bridge at gain 20, ZERO at gain 20 and ZERO at gain 16 (`scripts/offset_run.tcl`) | `offset_g16_uv`, `offset_g24_uv` and the larger magnitude `offset_uv`, `offset_zero_gG_uv`, `vcm_settle_v`, the predicted raw offset of the channel's conversion (`scripts/offset_figure.tcl`); the residue difference of the two input modes in counts of the product conversion at each gain, and the model's calibrated zero code at each gain with the worst as `zero_error_lsb` (`scripts/zero_code.tcl`) |
| model_inl | `scripts/model_params.tcl` block decks and the offset deck at the corner judged, then the model at 33 bridge points from -2.5 to +2.5 mV/V at each gain, halves of 64 | `inl_gG_lsb` and the worst `inl_lsb` (`scripts/inl_figure.tcl`), the peak of V2 over a gain-24 sweep with both outcomes of every exact tie |
| gain | amplifier at `{gain}` with its Cs1 load, two bridge imbalances, both REV states | `error_pct` |
| noise | `.noise` of the amplifier in phase 2 plus the sampled kT/C, averaged over one conversion (an estimate) | `input_uv` |
| loop_gain | amplifier, both integrators and both comparators with the offset bench's phases, one conversion of 8 + 8 cycles at gain 20 on the bridge at +75% of full scale and one on the balanced bridge | each half's Cs1/Cref1 error (`ratio_error_h1_pct`, `ratio_error_h2_pct`), the scale of integrator 1 and the ratio of integrator 2, the first amplifier sample after the reversal, the bench conversion's own gain error and the channel's predicted gain error with each part alone (`scripts/loop_gain.tcl`) |
| amp_ota_ac | amplifier OTA loop gain in both phase configurations | `pm_deg`, each phase |
| int_ota_ac | integrator OTA loop gain, integrating and holding, loaded as in the channel by int1_cap, comparator 1 and integrator 2's sampling switches | `dc_gain_db`, `pm_deg` |
| int1 `int_ota_ac` | the same bench on the drawn cells alone (`benches/int1_ota_ac.sp` includes the undrawn neighbours' schematics as fixtures), in `signoff/int1.toml` | `pm_deg` |
| bias_start | bias current after a supply ramp and after PD release | `t_start_us` |
| powerdown | supply current of bias_gen in PD | `idd_na` |

The channel bench feeds the sequencer through adc_bridge models with one threshold on every logic input, because an edge that passes through an unknown state is a second clock edge to the sequencer. It also keeps ngspice's XSPICE step control (trtol = 1) with gear integration and reltol = 1e-4: every looser setting that was tried (trtol 7, reltol 3e-4 or 1e-3 with gear or trap, chgtol 1e-13 or 1e-12) stopped with "timestep too small" during the supply ramp or in the first active cycle. The bridge nets carry 2 pF of pad and board capacitance. The offset bench does without the clock block and the sequencer, so that its thirty mismatch runs fit in CI, and sets trtol = 1 for the same reason.

The offset figure reads V1 after the sixth integration of each half, where the decisions add up to zero, so it leaves out the reference step. The channel's unquantised raw offset (D + V2/Vr) x Vr/(G M) sums V1 after every integration of a half, as integrator 2 does, so it also weights the residue left at the reset and the error of each reference step that the forced first decision leaves in V1. The offset bench therefore reads V1 after each reset (V0) and after the fifth integration (V5) as well. With the sixth reading V6 and Vr = Vexc x Cref/53, each half has a per-integration part s = (V6 - V0)/6 and a reference error e = Vr - |V0 + 5 s - V5|. For a conversion in halves of H cycles the raw offset is the mean over both halves of s + 2 V0/(H - 2) + e/(H - 1), divided by G, on the assumption that the channel's decisions follow the ideal modulator's (+1, -1, and so on, from the forced one). `scripts/offset_figure.tcl -channel-half 32` prints it beside the offset figure. The runs below, all at tt, gain 20 and ZERO = 1, test this against the channel.

| run | halves | offset figure | raw offset | CPU s | points | iterations |
|---|---|---|---|---|---|---|
| channel bench, commit 3dabac3 | 32 | | +21.1 uV | about 7440 | 374502 | |
| copy of the offset bench at gain 20 in place of 16, predicted from its parts | 8 | 14.92 uV | +19.35 uV | 279.6 | 54331 | 168533 |
| channel bench, comparators strobing from P1D (commit 1bbe0d3 netlists) | 32 | | +21.23 uV | 7036 | 364300 | 1140027 |
| copy of the offset bench at gain 20 in place of 16, comparators strobing from P1D, predicted from its parts | 8 | 15.23 uV | +19.52 uV | 1758 (niced beside CI) | 50873 | 155833 |
| copy of the offset bench with integrator 2 and comparator 2 driven as in the channel, D + V2/Vr | 8 | 14.96 uV | +30.51 uV | 448.0 | 38157 | 121051 |
| the same | 16 | 15.52 uV | +22.79 uV | 620.9 | 63142 | 200041 |
| the same | 32 | 15.71 uV | +19.22 uV | 1082 | 113038 | 357859 |

The parts of the first run are +16.08 uV for the integrations, -0.46 uV for the resets and +3.73 uV for the reference error. The prediction from the halves of 8 gives 22.83 uV for halves of 16 and 19.37 uV for halves of 32, within 0.15 uV of the runs with integrator 2. Integrator 2 itself adds 0.15 uV at halves of 8 (D + V2/Vr against the sum of the V1 samples). The rest comes mostly from the clock block. A copy of the channel deck at halves of 8 with the sequencer replaced by sources (tt, gain 20, ZERO = 1, 200 ns maximum step, 1042 CPU s, 65218 points, 206078 iterations) stopped with "timestep too small" at 1.21 ms, in the last tail cycle, after every V1 reading that the prediction needs. Its parts give 20.20 uV for halves of 32 (17.13 uV of integrations, -0.57 uV of resets, +3.64 uV of reference error), 0.9 uV from the channel. The per-integration part is 0.326 and 0.360 mV at V1 in the two halves, against 0.307 and 0.337 mV with phase sources.

The clock bench runs in CI as well, where five rows hold its phase timing (`clock_non_overlap`, `clock_bottom_plate_delay`, `reset_phase1_only`, `strobe_lead`, `strobe_after_open`). Five more benches back findings of the design review and run outside CI: `clocks_cross` (clock block, `make crossings`), `comp_force` (FORCE on a comparator at its trip point), `amp_wake` (amplifier wake-up from grounded nodes at ss_cold), `int1_step` (integrator 1 and its comparator against the ideal update) and `loop_gain` (the steps of both integrators and the channel's predicted gain error). `make review-runs` runs them at the corners below.

| run | figures |
|---|---|
| `clocks_cross` at ss, 3.6 V, -40 C, VDDL 1.08 V | every shifter flips (DR5), worst delay 11.9 ns, non-overlap 70.0 ns, bottom-plate delay 43.5 ns |
| `clocks_cross` at ff, 2.1 V, 125 C, VDDL 1.32 V | every shifter flips, worst delay 28.0 ns, non-overlap 159.5 ns, bottom-plate delay 107.0 ns |
| `comp_force` at tt | forced_ok = 1 with the input at the trip point (DR13), the forced decision 9.2 ns after the strobe, release 10.8 ns after the next one |
| `amp_wake` at ss_cold | from clamped ground nodes the output common mode is within 6.2 mV after eight settling cycles, gain 20.000 (DR6) |
| `int1_step` at tt | V1 within 0.060 mV of the ideal update over 9 cycles and across a REVI reversal (schematic cells, before the comparator changes); on the present cells (drawn int1, `signoff sim`, 130 CPU s) the worst error is 1.59 mV, at the REVI reversal cycle |
| `loop_gain` at tt and ff_hot | predicted gain error -0.089% and -0.115% on the drawn int1 (see Gain error) |

The first `int1_step` figure comes from a run before the comparator's input pair was made 1% unequal, before the first integrator was drawn and before the comparator took FORCE at its strobe. On the present cells it reads 1.59 mV at the reversal cycle; the bench prints only the worst cycle, and the cause of the larger figure is not analysed yet. `amp_wake` at ss_cold on the present cells (60.2 CPU s) gives the same figures as before: common mode within 6.2 mV after eight settling cycles, gain 20.000. The `clocks_cross` rows come from `signoff sim` runs on the clock generator of three events an edge, and `comp_force` from a run on the comparator with FORCE at its strobe and the dummy on XN.

## Bench CPU time

CI prints the elapsed seconds of every run and the CPU seconds, time points and iterations of its last analysis from ngspice's `rusage` (`scripts/bench_cost.tcl`). The two differ only for decks with several analyses (gain, noise, int_ota_ac, amp_ota_ac), because a `reset` clears the analysis figures. A CI run with time-outs of one minute cut every gain run, whose last analysis takes about 35 s but whose two analyses together take 59 to 88 s; the time-outs now come from the elapsed time. The figures below come from the CI run on commit be297fa unless a line says otherwise. In that CI run `make test` took 4840 s (81 minutes) on 8 cores, beside two whole channel runs of `signoff sim` (one core each); the three channel runs, cut at 60 minutes, took the last hour, and every other bench had finished within the first 20 minutes. The previous CI run, on commit 8912f3c, took 5005 s. CPU seconds on the shared machine vary by about 10% between identical long runs and by up to a third between short ones.

| bench | tt | ss_cold | ff_hot | points a run | source |
|---|---|---|---|---|---|
| channel, whole run (137 cycles), attempt 5 on the shielded int1_sw | 92 min (5497 s) | 96 min (5773 s) | 92 min (5500 s) | 364865, 355548 and 347820 | `signoff sim`; tt on commit 231925b netlists, ss_cold and ff_hot on be297fa beside its CI run |
| channel, whole run, chgtol = 2e-14 (not adopted) | | stopped at 5.06 ms after 52 min (3121 s) | | 163027 to the stop | `signoff sim` beside seven other runs, commit 231925b netlists; chgtol = 5e-14 stopped at ff_hot at 2.59 us |
| channel, whole run (137 cycles) | 117 min (7036 s) | 115 min (6883 s) | 84 min (5015 s) | 364300, 357010 and 348414 | `signoff sim` of attempt 4, commit 1bbe0d3 netlists; tt and ss_cold beside the CI run at nice 19, ff_hot beside it for its first hour |
| channel, whole run (137 cycles), attempt 3 | 124 min | not run whole | 118 min | 374502 and 351420 | `signoff sim` beside CI, sharing the machine, commit 3dabac3 |
| channel, 800 us (16 cycles) | 562 s | 549 s | | 40630 and 39707 | `signoff sim` of a cut copy, clock generator of three events an edge, pivtol 1e-20 at ss_cold |
| loop_gain, two conversions of 8 + 8 cycles after wake-up | 881 s | 1515 s | 853 s | 80199, 72405 and 79506 | `signoff sim` beside other runs, first drawn cut |
| the same on the present drawn cells | 730 s | | 762 s | 80340 and 79805 | `signoff sim` beside other runs |
| channel, whole run, chgtol = 1e-13 (not adopted) | 58 min | | | 207969 | `signoff sim` of a copy with a 150-minute limit, beside four other runs, commit ffa9c14, comparators strobing from P2B |
| channel, 800 us, chgtol = 1e-13 (not adopted) | 433 s | 428 s | 375 s | 22480, 20956 and 22109 | `signoff sim` of a cut copy beside other runs, against 680 s, 727 s and 592 s (40567, 39599 and 38370 points) for the same copy with the default chgtol at the same time |
| offset, one seed | 249.9 to 314.1 s | 307.9 to 395.0 s | 297.9 to 344.5 s | about 50400, 43700 and 50500 | CI on be297fa (353 to 377, 337 to 438 and 273 to 290 s on 8912f3c) |
| clocks | 22.8 s | 26.7 s | 22.0 s | 7334, 7474 and 6983 | CI on be297fa |
| gain, three runs, last analysis of each | 94.6 s | 106.2 s | 96.7 s | about 22700, 21900 and 22900 a gain | CI on 8912f3c |
| gain, one run of two analyses, elapsed | 58.9 to 63.0 s | 72.8 to 76.1 s | 65.5 to 72.5 s | | CI on be297fa (81.7 to 87.7 s in a CI run on the same commit that a restart of the machine cut before its end) |
| int_ota_ac, amp_ota_ac, bias_start, powerdown, noise, last analysis | 0.2 to 9.3 s each | 0.3 to 10.6 s | 0.3 to 7.3 s | | CI on be297fa; whole runs 0.5 to 11.9 s; int1 `int_ota_ac` 3.6, 4.2 and 3.3 s |
| offset, one seed, present cells | 288.6 and 300.7 s | 351.8 and 360.2 s | 285.4 and 293.3 s | about 49900, 43400 and 50100 | `signoff sim --samples 2`, three corners side by side, two runs each |
| gain, one run a gain, present cells | 29.9 to 33.0 s | 33.8 to 42.0 s | 29.8 to 33.4 s | about 22700, 21900 and 22900 | the same `signoff sim` runs; these are the second of the run's two analyses, and the whole run takes 59.7 to 76.7 s |
| clocks, present cells | 24.2 to 33.0 s | 30.1 to 38.0 s | 22.3 to 24.8 s | 7334, 7474 and 6983 | the same |
| int_ota_ac, amp_ota_ac, bias_start, powerdown, noise, present cells | 0.1 to 8.0 s | 0.1 to 11.0 s | 0.1 to 8.5 s | | the same; int1 `int_ota_ac` 6.6, 8.3 and 5.8 s |
| clocks_cross, comp_force, int1_step | 16.2, 22.3 and 130.4 s | 18.8 s (clocks_cross) | | 4489, 24433 and 41509 | `signoff sim`, one run each |
| amp_wake | | 60.2 s | | 37740 | `signoff sim` |

The cost of the channel run is set by the switching events of each clock edge and by the number of devices evaluated at every time point. The clock generator now makes three events an edge with 100 MOS instead of five with 176, which cut a 400 us run at tt from 311.5 to 242.6 CPU s. At ss_cold an iteration cost three times as much as at tt because Sparse orders the matrix once, at the first time point with every device off, and at -40 C the default pivot threshold of 1e-13 S rejected most diagonal entries, so the factors carried 29002 fill-in entries against 4448 at tt. The channel bench sets pivtol = 1e-20, which leaves tt, ff_hot and a mismatch seed on exactly the same time points and brings ss_cold to the cost of tt. With the default chgtol a whole run takes about 75 CPU minutes at each corner on an idle machine (scaled from the 800 us runs) and 118 to 124 CPU minutes beside a CI run, three times the 25 minute budget or more, because about 2150 of the 2353 points of a cycle fall within 1 us of a clock edge, in the response of the switched-capacitor circuits to the switch edges. Those points are mostly set by the truncation error of small gate and junction charges, which ngspice holds to reltol x chgtol when they are below chgtol. Raising chgtol from 1e-14 to 1e-13 halved the points of a run and left every decision the same over 800 us at the three corners, and a whole run at tt then took 58 CPU minutes beside other runs (about 48 on an idle machine, scaled from the 800 us runs). A chgtol of 3e-13 or 1e-12 stops in the supply ramp, and 1e-13 itself stopped there at tt once the comparators strobed from P1D, so the bench is back at the default chgtol until a setting has been judged by whole runs at both settings at every corner.

### CI schedule

CI runs on 8 cores. `make test` runs `signoff/int1.toml` beside `signoff/todzero.toml`, and signoff runs eight bench runs at once in the order of the rows, so the 30 offset runs go first and the channel processes start when they are done. A command bench counts as one run, while the channel bench starts two ngspice processes at each corner. The clean-clone CI run of commit 49952f4 measured the schedule below.

| part | runs | CPU each | wall minutes in that run |
|---|---|---|---|
| build and script tests | 1 | about 1 minute | 2 |
| int1 configuration | 1 | about 4 minutes | 6 (before todzero then) |
| offset, ten seeds at three corners | 30 | 521 to 595 s (tt), 613 to 664 s (ss_cold), 524 to 537 s (ff_hot) | 32 |
| channel processes, 74.4 and 75.4 cycles | 2 a corner, and 2 more at tt | 4182 to 4385 s at tt and ss_cold, 55.5 to 58.9 s a cycle; 3721 to 3760 s at ff_hot, 49.4 to 50.5 s a cycle | 73, beside the rest |
| the model's block runs of the agreement at tt | 1 | about 17 minutes | beside the channel |
| model_inl at three corners | 3 | block runs 14.5 minutes, then the offset deck | cut at 25 minutes |
| gain, clocks and the small benches | 24 | 1 to 54 s elapsed; gain cut at 2 minutes | beside the channel |
| planted faults | 2 | the ZERO fault: two offset runs at tt, clean and planted | 16 |

The spec check took 105.6 minutes and `make test` about 131, past the 120 minutes in which CI must land and the 100 minutes of its budget, and the channel processes ran at 50 to 59 CPU s a cycle against the 36 s budget, because 12 to 14 processes shared the 8 cores. The agreement inputs and their block runs therefore run by `make agreement` outside CI, which takes three processes off the channel phase (`model_agreement` stays in `signoff/pending`). The int1 configuration and its planted ZERO fault run beside the todzero configuration, so that the fault's four offset runs no longer follow the whole run. The time-outs of the offset, gain and model_inl benches are set from that run's load. Counted the same way, the present schedule is about 2 + 32 + 65 + 2 minutes, about 100 minutes, and it has not yet been measured.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cell schematics and symbols |
| spice/ | block and channel levels (`amp`, `int1`, `int2`, `clocks`, `channel`) |
| rtl/ | `sequencer.sv` |
| model/ | the real-number model of the channel and its bench top level |
| benches/ | ngspice testbenches, the bench bridge and the bench top level of the sequencer |
| layout/ | `int1.tcl`, the Magic script that draws the first integrator |
| scripts/ | the measurement scripts (`ideal_code.tcl`, `channel_error.tcl`, `conversion.tcl`, `channel_agreement.tcl`, `offset_figure.tcl`, `zero_code.tcl`, `inl_figure.tcl`, `loop_gain.tcl`, `process_cost.tcl`, `bench_cost.tcl`, with `common.tcl` for their option reading and reference step), the command benches (`channel_bench.tcl`, `offset_run.tcl`, `model_params.tcl`, `model_inl.tcl`), the model runner `model_run.tcl`, the capacitor array's schematic writer and the layout picture |
| signoff/ | configurations (`todzero.toml`, `int1.toml`), locked and staged limits, and the pending list |
| tests/ | tests of the scripts (`tclsh tests/run.tcl`) |
| doc/ | design review table and design failures |

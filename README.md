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

The channel is built on first-cut transistors with the first integrator drawn, and converts in ngspice with the sequencer in the loop. Unless a row says otherwise, each figure below comes from the CI run on commit 1983a27 (`make test` in a clean clone: `signoff run signoff/todzero.toml` and `signoff/int1.toml`). "Drawn" means that the bench holds the extracted int_ota, int1_cap and int1_sw and the schematics of every other cell; "schematic" means that it holds no drawn cell. A whole channel run takes longer than the 60 minutes that CI gives it, so the whole-channel figures come from one run of the channel bench at tt with the 240-minute time-out that `make channel` sets, made before the integrator was drawn, and CI still lists those rows as open. Every open row is in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | netlist | bench |
|---|---|---|---|---|---|---|
| offset_cancelled, 10 seeds a corner | within 50 uV | 11.1 to 17.7 uV | 6.8 to 12.0 uV | 17.4 to 23.6 uV | drawn | offset |
| offset_zero_uv beside it | reported | 11.6 to 17.7 uV | 7.6 to 12.1 uV | 17.0 to 23.4 uV | drawn | offset |
| channel_tt | within 12 LSB of the ideal code | 13 LSB (missed), code 3590 against 3577, 240-minute run | | | schematic | channel |
| channel | within 20 LSB | 13 LSB, the same run | open | open | schematic | channel |
| channel_offset_raw (stretch) | reported | -10 LSB, the same run | | | schematic | channel |
| supply_current | at most 60 uA | 23.8 uA, the same run | | | schematic | channel |
| gain_error at gains 16, 20 and 24 | within 0.5% | -0.0003% worst | 0.0063% worst (gain 16) | -0.0035% worst | schematic | gain |
| int_ota_gain | at least 66 dB | 81.9 dB (not judged) | 82.5 dB | 80.3 dB (not judged) | drawn | int_ota_ac |
| int_ota_pm | at least 55 deg | 94.6 deg | 104.4 deg | 94.4 deg | drawn | int_ota_ac |
| int_ota_drawn (`signoff/int1.toml`) | at least 55 deg | 94.6 deg | 104.4 deg | 94.4 deg | drawn cells alone | int1 `int_ota_ac` |
| amp_ota_pm | at least 55 deg | 80.0 deg | 80.0 deg | 81.4 deg | schematic | amp_ota_ac |
| bias_startup | at most 100 us | 1.51 us | 1.68 us | 1.47 us | schematic | bias_start |
| clock_non_overlap | at least 50 ns | 86.9 ns | 148.1 ns | 81.8 ns | schematic | clocks |
| clock_bottom_plate_delay | at least 30 ns | 61.7 ns | 106.7 ns | 56.0 ns | schematic | clocks |
| reset_phase1_only | at most 10 mV | 49 uV | 42 uV | 49 uV | schematic | clocks |
| powerdown_current (stretch) | at most 50 nA | | | 2.0 nA, bias_gen alone | schematic | powerdown |
| noise (stretch) | at most 3 uV rms | 4.3 uV at gain 16, estimated from .noise (missed) | | | schematic | noise |
| zero_code_calibrated, inl, model_agreement | 2, 2 and 4 LSB | model not built | | | | |
| logic_failures, flow rows | 0 and no negative slack | logic bench and flow not built | | | | |

The offset bench reads VCM at the end of settling at 1.493 to 1.501 V at tt (1.035 to 1.042 V at ss_cold, 1.797 to 1.806 V at ff_hot) over the ten seeds. In the 240-minute channel run the bridge conversion reached D = 461, exactly the ideal modulator's value, and the whole 13 LSB error comes from the shorted-input conversion, whose Doff is -3 where the ideal gives +1. Its cause is not found yet, and the run has not been repeated on the drawn integrator. Both planted faults of the drawn integrator and the clock block are caught in CI: `crossed_input_unit` (`tests/faults/int1_crossed_input.patch`) fails LVS in `signoff/int1.toml`, and `rst1_ungated` fails `reset_phase1_only`.

## Design

The amplifier is a correlated-double-sampling switched-capacitor stage on a two-stage Miller OTA (`amp_ota`, `amp_sc`), after "All switched-capacitor realized piezoresistive pressure sensor interface chip for automotive TPMS" (Chen, Zhu, Huang, Cheng), section 2.1. In phase 1 the Cs array (16, 20 or 24 units of 1.4 pF per side) samples the bridge while the holding capacitor C3 stays across the OTA, so the OTA offset is stored on the Cs array at a feedback factor near 1/(G+1). In phase 2 the Cs bottom plates are shorted and the charge moves onto Cf (one unit). REVA swaps the input mux and the output, so the signal keeps its sign and the offset reverses. ZERO opens the INP series switch and shorts the internal inputs to INN.

Each integrator is a folded-cascode OTA (`int_ota`) with switched-capacitor common-mode feedback, an input and output chopper driven by REVI, and a common-centroid array of unit MIM capacitors (`int1_cap`, `int2_cap`). Cs = Ci = 53 units and Cref = 4 units (5 at gain 24), so the reference is Vr = (REFP - REFN) x Cref/53 and a1 = b = 1. The DAC polarity comes from the comparator's SR latch, gated by phase 1 in the VDDA domain. Each comparator (`comp`) is a dynamic latch with an SR latch. FORCE steers the strobe of the reset cycle to +1 through a device beside the INP input, and the latch holds that decision through the first integration. FORCE never acts on the latch itself, because it arrives about 10 ns after the falling CLK edge, while the DAC and reset switches of phase 1 are still closed.

The clock block (`ls_up`, `clk_gen`, `ls_down`) shifts the 1.2 V sequencer outputs to VDDA and makes non-overlapping phases with delayed bottom-plate copies. Each phase has one timing element, a long-channel inverter into a 600 fF MIM node, whose pull-down sets the non-overlap and whose pull-up sets the bottom-plate delay. A phase and its delayed copy close together, and on the opening edge the delayed copy follows one ramp later, so each clock edge makes three switching events. The cross-coupling takes its feedback from the delayed copies. REV reaches the amplifier at once and the integrators at the start of the next phase 1, and RST1 and RST2 are latched in phase 2 and close the reset switches in phase 1 only. Integrator 2's charge transfer is suppressed in every reset cycle, with the RST1 gating applied ahead of its timing element. The bias generator (`bias_gen`) is a constant-gm reference on rppd with a start-up circuit and a power-down, and it makes VCM from a switched rhigh divider with 5 pF of decoupling.

## Layout

The first integrator is drawn. `layout/int1.tcl` places and wires its three leaf cells in Magic with the kit's device generators (`make layout`, GDS under `build/layout/`), and `signoff run signoff/int1.toml` checks them with the kit's KLayout DRC deck and Magic and netgen LVS. Every other configuration simulates these cells as extracted by Magic, with coupling capacitance.

| cell | area | arrangement |
|---|---|---|
| int_ota | 5359 um2 | NMOS row and PMOS row facing a channel of one Metal4 line a net; input pair, folding sources and CMFB sinks in ABBA common centroid with dummies at each end; clock lines behind a VSS shield; the four 8.1 um CMFB capacitors beside the PMOS row |
| int1_cap | 18217 um2 | 9 by 26 unit MIM capacitors (5 um) in a ring of dummies, P side mirrored into N side; one TopMetal1 strap a column, bottom plates joined on Metal5 into at most two runs a column, each leaving on a Metal3 riser to a Metal4 bus outside the ring; Cref at the center line between Cs plates |
| int1_sw | 5339 um2 | two rows mirrored about their centers, decision logic and reference switches at the outer edges behind a dummy; channel lines nested so that each P line has the mirror of its neighbours beside its N partner |

The array's column pattern is written by `scripts/int1_cap_sch.tcl` into `xschem/int1_cap.sch`, and the layout script reads each unit's place from the instance names of that netlist. Nothing from the reference plates couples to a summing or top-plate node by more than 0.4 fF beyond what its own units carry, because such coupling adds directly to Cref. `doc/int1_layout.png` shows the three cells (`make doc/int1_layout.png`).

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

## Open items

`signoff/pending` lists every row that is not met and every part that is not built, and CI prints it. The model, the sequencer's own testbench and OpenROAD flow, two of the four planted faults and the temperature channel are not built yet. The whole-channel rows stay open because a channel run takes longer than CI gives it. The noise estimate of 4.3 uV at gain 16 misses the 3 uV stretch row, because the thermal noise of the amplifier's input pair dominates, and doubling its current and Miller capacitors gave only 3.8 uV. The first amplifier output after a reversal is 1.2% low, because C3 still holds the old polarity.

The drawn first integrator leaves 11 to 18 uV of offset after cancellation at tt, against -1.1 to +0.4 uV on the schematic, so the layout still has a P/N asymmetry of its own, within the 50 uV limit but at the 15 uV target. VCM sits 14 to 25 mV below its divider value after settling, because the amplifier's CMFB capacitors are switched between its outputs and VCM and draw charge from the 1.9 MOhm source every cycle.

## Set-up

You need the IHP SG13G2 PDK in `$PDK_ROOT`, xschem, ngspice 45 with its Icarus co-simulation library (`ivlng`), Icarus Verilog, Magic, Tcl and the sign-off command `signoff`, which is installed on the design machines and brings its own KLayout and netgen. Only a `SIGNOFF PASS` as the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

    make channel    # converts the bench bridge at typical and prints the code (about 110 minutes)
    make test       # runs the script tests, then signoff run on signoff/int1.toml and signoff/todzero.toml

`make crossings` runs each block's shortest bench where the supply, process and passive ranges cross, outside CI. `doc/crossings.rst` records the runs.

## Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners of `signoff/todzero.limits.toml` (tt: 3.0 V, 27 C; ss_cold: 2.1 V, -40 C; ff_hot: 3.6 V, 125 C). The drawn first integrator (int_ota, int1_cap, int1_sw) is simulated as extracted from its layout, and every other cell from its xschem schematic with estimated wire loads.

| bench | what it runs | figures |
|---|---|---|
| channel | whole channel from a supply ramp and PD, sequencer in Icarus through d_cosim, wake-up, a shorted-input conversion and a conversion at +75% of full scale, gain 20, halves of 32 | `error_lsb` against `scripts/ideal_code.tcl`, `offset_raw_lsb`, `idd_ua`; D and Doff of each half beside the ideal ones, their exact values D + V2/Vr with V2 read after the final strobe, and the exact raw offset `offset_raw_uv` (`scripts/channel_error.tcl`) |
| offset | amplifier and both integrators with comparator 1, phases from sources with the clock generator's tt timing, DAC off, wake-up, 8 + 8 cycles with ZERO = 1, then 8 + 8 on the balanced bridge | `offset_uv`, `offset_zero_uv` (by `scripts/offset_figure.tcl`), `vcm_settle_v` |
| gain | amplifier at `{gain}` with its Cs1 load, two bridge imbalances, both REV states | `error_pct` |
| noise | `.noise` of the amplifier in phase 2 plus the sampled kT/C, averaged over one conversion (an estimate) | `input_uv` |
| amp_ota_ac | amplifier OTA loop gain in both phase configurations | `pm_deg`, each phase |
| int_ota_ac | integrator OTA loop gain, integrating and holding, loaded as in the channel by int1_cap, comparator 1 and integrator 2's sampling switches | `dc_gain_db`, `pm_deg` |
| int1 `int_ota_ac` | the same bench on the drawn cells alone (`benches/int1_ota_ac.sp` includes the undrawn neighbours' schematics as fixtures), in `signoff/int1.toml` | `pm_deg` |
| bias_start | bias current after a supply ramp and after PD release | `t_start_us` |
| powerdown | supply current of bias_gen in PD | `idd_na` |

The channel bench feeds the sequencer through adc_bridge models with one threshold on every logic input, because an edge that passes through an unknown state is a second clock edge to the sequencer. It also keeps ngspice's XSPICE step control (trtol = 1) with gear integration and reltol = 1e-4: every looser setting that was tried (trtol 7, reltol 3e-4 or 1e-3 with gear or trap, chgtol 1e-13 or 1e-12) stopped with "timestep too small" during the supply ramp or in the first active cycle. The bridge nets carry 2 pF of pad and board capacitance. The offset bench does without the clock block and the sequencer, so that its thirty mismatch runs fit in CI, and sets trtol = 1 for the same reason.

The clock bench runs in CI as well, where three rows hold its phase timing (`clock_non_overlap`, `clock_bottom_plate_delay`, `reset_phase1_only`). Four more benches back findings of the design review and run outside CI: `clocks_cross` (clock block, `make crossings`), `comp_force` (FORCE on a comparator at its trip point), `amp_wake` (amplifier wake-up from grounded nodes at ss_cold) and `int1_step` (integrator 1 and its comparator against the ideal update). `make review-runs` runs them at the corners below.

| run | figures |
|---|---|
| `clocks_cross` at ss, 3.6 V, -40 C, VDDL 1.08 V | every shifter flips (DR5), worst delay 12.2 ns, non-overlap 68.7 ns, bottom-plate delay 46.3 ns |
| `clocks_cross` at ff, 2.1 V, 125 C, VDDL 1.32 V | every shifter flips, worst delay 28.3 ns, non-overlap 156.3 ns, bottom-plate delay 113.0 ns |
| `comp_force` at tt | forced_ok = 1 with the input at the trip point (DR13), FORCE takes 8.1 ns, release 9.9 ns |
| `amp_wake` at ss_cold | from clamped ground nodes the output common mode is within 6.2 mV after eight settling cycles, gain 20.000 (DR6) |
| `int1_step` at tt | V1 within 0.060 mV of the ideal update over 9 cycles and across a REVI reversal |

`int1_step` ran before the comparator's input pair was made 1% unequal, and `amp_wake` and `int1_step` ran before the first integrator was drawn. Neither has been run again since. `comp_force` ran after the comparator's inner nets got their wire loads.

## Bench CPU time

Measured in single runs on one core, on the shared machine, where the same run can vary by up to a factor of two: channel 107 CPU minutes at tt on the schematic integrator (about 45 s a cycle over 137 cycles, nearly all of it in the ten switching events of the clock block in each cycle), offset on the drawn integrator 340 to 400 s a run at tt and 750 to 790 s at ss_cold (sampled from ps), gain 180 to 195 s for its three gains, clocks 44 to 67 s, clocks_cross 29 to 41 s, int1_step 70 to 100 s, amp_wake 53 to 63 s, comp_force 21 to 28 s, int_ota_ac 5 to 7 s, bias_start 6 to 8 s, noise 4 s, amp_ota_ac 2 s, powerdown 1.8 s. The channel runs and the thirty offset runs set the CI time. In the last CI run (commit 1983a27, 8 cores) `make test` took 5728 s (95 minutes), of which the three channel runs, cut off at 60 minutes each, took the last hour, so CI is well over its 30 minute aim and inside its 120 minute limit.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cell schematics and symbols |
| spice/ | block and channel levels (`amp`, `int1`, `int2`, `clocks`, `channel`) |
| rtl/ | `sequencer.sv` |
| benches/ | ngspice testbenches, the bench bridge and the bench top level of the sequencer |
| layout/ | `int1.tcl`, the Magic script that draws the first integrator |
| scripts/ | `ideal_code.tcl`, `channel_error.tcl`, `offset_figure.tcl`, the capacitor array's schematic writer and the layout picture |
| signoff/ | configurations (`todzero.toml`, `int1.toml`), locked and staged limits, and the pending list |
| tests/ | tests of the scripts (`tclsh tests/run.tcl`) |
| doc/ | design review table and design failures |

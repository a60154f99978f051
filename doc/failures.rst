Design failures
===============

bias_gen
--------

- Unit current of 2.1 uA with an rppd of 190 um. The core runs in moderate inversion, where the current goes roughly as R^-1.5. The resistor was lengthened to 305 um.
- Unit current moved by 4.5% over 2.1 to 3.6 V. Channel-length modulation with 2 um devices was the cause. The core and mirrors use 6 um.
- The start-up node stayed at 0.6 V at -40 C and 3.6 V and kept injecting current. Its pull-up (0.5/80 um) was stronger than its pull-down (2/2 um). They are now 0.5/150 um and 8/2 um.

int_ota
-------

- The operating point of the ac bench failed with every node at NaN. The CMFB node and the integrator inputs have no DC path with P1 held. The bench gives them 1 GOhm paths and a CMFB servo, with nodesets.
- The loop-gain bench put Cs2 straight on V1 in both configurations, held comparator 1 in reset in both and closed the DC loop through 1 GOhm, which loaded an output of about 1 GOhm. It now has int2_sw and int2_cap in each phase state, a strobed comparator in the holding configuration and 1e12 H DC paths. The integrating unity-gain frequency at ff_hot went from 0.81 to 1.70 MHz, and the bench gives 83.5 dB at ss_cold and 95.0 deg at worst.
- The strobed comparator latch sat at its metastable point in the operating point and drew 0.41 mA. A 0 V source holds LP at VDDA and carries under 0.1 nA.

amp_ota
-------

- The first operating point of the ac bench had every node at 0 V with the tail off. The unity DC feedback of the fixture also allows an all-ground state. The bench sets nodesets of 1.5 V on the outputs, inputs and summing nodes.
- The CMFB control node settled at 1.0 V and the outputs collapsed. A 1e15 Ohm fixture resistor was weaker than the solver's minimum conductance. The fixture uses 1e10 Ohm, which puts its corner at about 27 Hz.
- The OTA GBW was 0.70 MHz against 1.5 MHz. The 8/2 um input pair was not deep enough in weak inversion. The pair is 20/1 um and the Miller capacitor went from 3 pF to 1.35 pF, for 1.41 MHz.
- The stability bench fed each OTA from an ideal 1 uA source, so amp_ota_pm never saw the bias generator's spread (0.77 uA at ss_cold, 1.47 uA at ff_hot). Both OTAs and VCM now come from bias_gen, and the margin is 80.0, 80.0 and 81.4 deg at tt, ss_cold and ff_hot.
- Noise was 4.32 uV at gain 16 (tt) against the 3 uV stretch row. The input pair's thermal noise dominates. Doubling the tail current and the Miller capacitors gave 3.83 uV for about 9 uA more a OTA, so it was not adopted.

ls_up, ls_down and clk_gen
--------------------------

- At tt, RST1 was taken a cycle late in the clock generator, so I2P1 was suppressed in the wrong cycle. The flip-flop's feedback inverters were full size and could overwrite the master when the slave's input gate opened. The keepers are now 0.5/4 um with a separate output inverter.
- At ss_cold with a 200 ns maximum time step, a master and slave latch changed state together within one step while both gates were closed. A 10 ns step held them. The clock benches run with a 50 ns maximum step.
- The operating point of the clock bench failed with "timestep too small" on the cross-coupled shifters and latches. The bench ramps VDDA and VDDL from 0 V, so the start is the trivial state.
- "timestep too small" also appeared at a buffer input driven through 1 kOhm with only gate capacitance on it. Each buffer input in the benches carries 10 fF of wire load.
- In an early crossing bench, the REV buffer's input net was named like the REVI output and shorted to it. Buffer inputs are now named in_NAME.
- The clocks bench ran a fourth cycle only to average the supply current. The current is now averaged over 105 to 155 us and the run stops at 160 us, which cut a run at tt from 62 to 47 CPU seconds and left every timing figure unchanged.
- The clock bench read R1 after the reset cycle only up to the end of the following phase 2, so a glitch at the start of the next phase 1 would have passed. The window now runs to the end of that phase 1 (42 uV at tt).
- A clock generator with one slow NOR per phase and the delayed copies a few ns behind the phases cut the time points of each clock edge to 0.55 of the present design at tt, but it gives 18 ns of non-overlap at tt and 4.4 ns from P1 to P1D at ss, 3.6 V, against the 50 ns and 30 ns of the timing plan. It was not adopted.
- The clocks bench took the non-overlap for each polarity on its own and left out the gated copies R1 and R2, so a PMOS gate that opened after the other phase's NMOS gate had closed would have passed. The bench now takes the last opening edge and the first closing edge over every copy of a phase in both polarities, with I2P1, R1, R2 and STB, at the falling edge at 130 us, the rising edge at 105 us (R2 and I2P1 active) and the R1 edges at 55 and 80 us. The bottom-plate delay runs from the last summing-node edge to the first delayed edge in either polarity. On the previous generator it reads 86.8 ns and 60.7 ns at tt, against 86.9 ns and 61.7 ns before. ``clocks_cross`` takes both polarities and STB as well.
- A whole channel run spent most of its time in the ten sequential switching events of the clock block in each cycle. The generator now has one timing element a phase, a long-L inverter into a 600 fF MIM node. Its pull-down sets the delay from the other phase's delayed copy to this phase closing, and its pull-up sets the delay from this phase opening to its delayed copy opening. A phase and its delayed copy close together, so each edge makes three events: the phase opens, its delayed copy opens, the other phase closes. I2P1 has its own element, gated by RST1 before the ramp. RST1 and RST2 are single latches open in phase 2, and REV keeps its master and slave. clk_gen went from 176 to 100 MOS. The clocks bench at tt went from 9496 to 7270 points, 30661 to 21324 iterations and 48.6 to 24.7 CPU s, with 88.1 ns of non-overlap and 55.9 ns of bottom-plate delay.
- The first cut took R1 from a NOR of P1B and the latched RST1, and the P1B edge coupled 1.4 mV into R1 at tt. R1B is now a NAND of P1 and RST1L with R1 behind an inverter, which leaves 9 uV.
- The latch clock complements came from small inverters that switched a few fF in a fraction of a ns at every edge. The latches now take their PMOS gate from P1B or P2B, so the NMOS alone passes until the phase has closed. This removed 4 MOS and changed the points of the clocks bench only from 7438 to 7375.
- Each up shifter had an input inverter on VDDL for the second pull-down. MN2 now has its gate on VDDL and IN as its source, which saves 2 MOS a shifter (22 in the block). Every shifter still flips at both crossings, with a worst delay of 11.9 ns at ss, 3.6 V, -40 C and 28.0 ns at ff, 2.1 V, 125 C.
- A 400 us channel run at tt (``tran`` cut from ``benches/channel.sp``, schematic cells) went from 311.5 to 242.6 CPU s, 20897 to 18217 points and 67734 to 58113 iterations, and from 2211 to 1904 accepted points in each active cycle. About 820 of them follow each rising edge and 870 each falling edge within 1 us, in three groups at 0 to 40 ns, 60 to 100 ns and 160 to 200 ns. Most of these points come from the switched-capacitor circuits' response to the switch edges, so the clock block alone cannot bring a whole run down to 25 CPU minutes. Scaled by these runs, a whole run at tt takes 0.78 of its former CPU time.

amp_sc
------

- At ff_hot the gain bench read -0.24% in one reversal state and moved by 1.6e6 ppm between cycles. The bench started from an operating point that left the floating CMFB control node at 3.45 V, with the outputs at ground, and 2.5 settling cycles were too few. The bench now ramps the supply from 0 V with every node at ground, as the channel does.
- Offset runs stopped with "timestep too small" at phase edges, with ngspice naming node inp. ZP and ZN, the nets of the input switch chain between the ZERO and REV switches, carried only the switches' junction capacitance. Each now has 20 fF of estimated wire load. The tt mismatch sample that stopped at 650 us now runs to the end, but 4 of the 10 tt samples still stop (6 before), so the cause is not only these nets.
- The first phase-2 output after REVA flips is 1.2% low at tt (1.8% at ff_hot). C3 still holds the old polarity, so the phase-1 output swings to -3 times its final value and the finite-gain error escapes the cancellation. It is not fixed. The gain bench reports it as reversal_ppm, and it enters the channel through the first integration of the second half.

amp_ota
-------

- The input-referred conversion noise was 4.9 uV at gain 16 against the 3 uV stretch row. Flicker noise of the 20/1 input pair and the 2/2 loads dominated. The pair is now 40/2 and the loads 4/4, which gives 4.3 uV, and the phase margin stayed at 79 to 83 deg. The row is still missed.
- The phase-2 load of the stability bench was 2.8 pF, but Cs1 and C3 give about 4.3 pF. The bench now uses 4.4 pF, and the phase margin at ss_cold fell from 80.3 to 79.0 deg.
- Before PD release the OTA outputs sat at 0.64 V (ss_cold) and 0.35 V (ff_hot), not at 0 V, because the output PMOS pull up while the bias is off. The wake-up bench holds the outputs, inputs and CMFB control at ground with NMOS clamps until PD falls.
- A first noise bench printed input_uv = 24, because `$&` on a name built from the loop variable did not expand. Each gain's figure now goes through a plain vector.

int1_sw, int2_sw and comp
-------------------------

- The operating point of the integrator step bench was NaN on every node, and the transient start then failed with "timestep too small". The shorted Cs1 and Cref1 bottom-plate pairs, the summing nodes and the CMFB node have no DC path. The bench powers up from zero with `uic` and a supply ramp.
- In ngspice `let`, `a > b` is read as output redirection. The benches use `gt`, `lt` and `eq`.
- A `meas` inside a cycle loop printed every sample as a judged figure. The step bench samples with `linearize` and reads the vectors by index, and the comparator bench prints its delays before `linearize`, which makes a new plot.
- The comparator delays came out negative, because the comparator decides before the 20 ns strobe edge reaches 50%. Delays are measured from 10% of the edge.
- The comparator offset sigma was 4.6 mV with a 10/1 input pair and 2/0.45 latch devices, and 3.3 mV with a 20/2 pair and 4/1 latch. The decision was taken during the slow strobe edge while the reset PMOS still conducted. A strobe buffer and a 2/1 tail brought it to about 1.5 mV.
- Step-bench runs at ss_cold stopped with "timestep too small" at phase edges, caused by a 10 Ohm supply resistor. The bench drives VDDA from its source and quits when the transient ends early.
- Open: one of ten mismatch samples of the comparator offset check stopped with "timestep too small" at a strobe falling edge, with the input right at that sample's trip point. The latch was probably reset while metastable.
- The DC operating point leaves the comparator's SR latch metastable (Q = QB = 1.2 V). The first strobe resolves it and no figure is taken before that.

Channel and offset benches
--------------------------

- At ss_cold the channel bench stopped with "timestep too small" 154 ns after a CLK falling edge (135 us in the CI run, 185 to 285 us as netlists changed). The whole solution was NaN at the stop, and inp is only the first node that ngspice checks. A 66 ns step across the threshold crossing of the clock generator's first delay node turned the comparators' solution NaN at -40 C, and the NaN survived every smaller step. With fixed decisions in place of the comparators, or with either half of the comparator alone, the run passed. A pulse source now adds breakpoints 100 to 250 ns after every CLK edge, and the run passes 300 us at ss_cold (777 CPU s, against 829 s to the stop at 285 us). A 50 ns maximum step also passes, at about 1.5 times the cost.
- The channel bench costs about 45 CPU seconds a clock cycle at tt (1 ms, 20 cycles, took 890 s: 42773 accepted and 15967 rejected time points, 191120 iterations, 77% of it in device evaluation). About 2100 time points fall in each active cycle, nearly all in ten windows of about 3 ns with steps near 20 ps, one for each switching event of the clock block: the CLK shifter, then per phase the first delay stage with P1 or P2 and the second with P1D or P2D. The clock bench alone shows the same ten windows with 90 to 110 points each, so the count is set by the clock generator's sequential events, and the rest of the channel mainly adds cost to each point.
- Looser step control was tried on 1 ms channel runs and on the clock bench. With an XSPICE device in the circuit ngspice lowers trtol to 1; `set xtrtol=7`, reltol = 3e-4 or 1e-3 (gear or trap), chgtol = 1e-13 or 1e-12, a 1 us supply ramp and KLU all stopped with "timestep too small" during the supply ramp or in the first active cycle. Restoring trtol = 7 after the ramp (stop, `set xtrtol=7`, resume) saved about 10% before it stopped at 385 us. An `option` command between stop and resume does not reach the running analysis. The channel bench keeps gear, reltol = 1e-4 and trtol = 1.
- The offset bench on the whole channel would have cost about 20 CPU minutes a run, 30 runs for each CI. It drives the amplifier and both integrators from phase sources with the clock generator's timing at tt, without the clock block and sequencer. With the default trtol of 7 it stopped at the first phase edge after the reversal (node inp), so it sets trtol to 1 as the channel does.
- A reworked clock generator with shared RC delays, Schmitt triggers and gate-type drivers (112 MOS instead of 160) stopped with "timestep too small" at tt at every maximum step from 100 ns to 1 us, so it was not adopted.
- The first channel run returned D = 0 in both conversions, with SETTLE six cycles long and RST1 an 8 ns glitch. The sequencer's logic inputs came through adc_bridge models with a band between in_low and in_high, so each 20 ns clock edge passed through an unknown state and gave the sequencer two edges. The bridge models now have one threshold at VDDL/2.
- The first offset run read 75 uV at tt without mismatch, with V1 of the same sign in both halves. The reference was switched off by tying REFP and REFN to the excitation, where the DAC's NMOS switch to REFN cannot conduct, so one Cref bottom plate floated and coupled charge in every cycle. REFP and REFN now sit at mid-excitation from a divider, and the figure is -0.10 uV.
- Offset runs stopped with "timestep too small" at the reset edge that followed each integrator reset. After a reset V1 is exactly 0 in a noise-free run, so comparator 1 strobed an exact tie. One transistor of the comparator's input pair is now 1% wider, which gives a 0.4 mV offset that the modulator does not see. Six of ten mismatch runs still stop at a phase edge, cause not found.
- The channel bench at tt needs 107 CPU minutes (a `signoff sim` run at tt with the 240-minute time-out that `make channel` sets, 110 minutes on one core while CI ran beside it), so CI cuts it off at 60 minutes and the whole-channel rows stay open.
- channel_tt, attempt 1: that run gave code 3590 against the ideal 3577, an error of 13 LSB against the 12 LSB limit. The bridge conversion's D is 461, exactly the ideal one. The whole error comes from the shorted-input conversion, whose Doff is -3 (-2 and -1 in the two halves) where the ideal modulator gives +1. With a zero input every other decision of the ideal modulator is an exact tie, and `scripts/ideal_code.tcl` counts a tie as +1, while the comparator's 1% wider M2 on the INN side resolves a tie as -1 (D low for INP = INN at tt in a single-comparator run). A diagnostic channel run with the wider device on the INP side, stopped after the shorted-input conversion, gave Doff = -3 again (0 and -3 in the halves), so the tie rule only moves decisions between the halves. The cause of the four steps is not found. The offset bench, which covers the amplifier and integrator 1, reads about 0.1 uV, so integrator 2, comparator 2 and the final decision come next.
- Offset runs in CI: 16 of the 30 runs stopped with "timestep too small" exactly at a cycle boundary, where P2 falls. The same tt sample ran to the end in a run whose netlist listed the ZP and ZN wire loads in another order, so round-off decides which sample stops. ngspice names node inp in every case, which is the first node of the deck and not necessarily the failing one.

First integrator layout
-----------------------

- Offset runs stopped with "timestep too small" 6 ns into a P2 falling edge, which is also the strobe edge of comparator 1. Every node was inside the rails at the last accepted point, and after the stop the solution held NaN in 2770 of its 3147 rows, so the step dies on a non-finite Newton iterate and inp is only the first row that no source holds. A 1 fF capacitor on the excitation net let one stopping sample pass, so only counts over ten seeds can show a fix.
- Offset attempt with 5 fF on the CMFB capacitor plates of int_ota, which float on junction capacitance between P2 and P1: the first two tt runs on the schematic still stopped.
- Offset attempt with 2 fF on the 13 comparator nets that had no wire load and 10 fF on the bench's STB and FORCE inputs (1 kOhm into about 3 fF of gate before): 4 of 7 tt runs finished on the schematic. With the drawn first integrator as well, every run that was made finished (see the results). Which of the two changes removed the stops is not isolated.
- The first drawn cut gave offset_uv = -79 uV at tt (offset bench on the extracted int_ota, int1_cap and int1_sw, no mismatch), against -0.1 uV on the schematic. Runs with one drawn cell at a time gave 0.5 uV for int_ota, whose asymmetry the chopper cancels, 16 uV for int1_sw and -135 uV for int1_cap. The capacitor array ran one Metal4 track a net under every row of plates, about 2 mm of track a net, so neighbouring nets coupled by up to 0.5 pF and unequally between the P and N sides. The array now has one top-plate net and at most two bottom-plate runs in each column. Each run leaves the array at one end on a Metal3 riser to a Metal4 bus outside the dummy ring, and the P and N halves of a bus share one line.
- In that column array, Cref picked up 6.9 fF from its bottom plate to TOPP, 4.5 fF more than its own units carry (3% of Cref, a gain error of that size). Dummy units shorted to TOPP sat beside the Cref plates. Cref now sits in a column of five Cs under four Cref at the center line, beside Cs plates and its own mirror only, and the G24 unit sits at the outer edge above empty slots joined to the VSS ring. The extra coupling is now 0.4 fF on Cref and 0.3 fF on the G24 unit.
- int1_sw placed its devices in netlist order, so a top-plate switch stood next to a reference switch. The CRBP to SUMN coupling was 2.05 fF against 0.22 fF for CRBN to SUMP. Each row is now mirrored about its center, P devices on the left and their partners on the right, with the decision logic and the reference switches at the outer edges behind a dummy, and the channel lines are nested around the middle so that each line of one side has the mirror of its neighbours beside its partner. The reference nodes now couple to every summing and top-plate node by 0.16 to 0.23 fF, equal on both sides. With all three cells drawn the offset bench gives 14.7 uV at tt without mismatch.
- The dummy units' top plates did not connect in LVS. A TopVia1 area of 0.6 um yields no cut, because Magic places 0.42 um cuts 0.1 um inside the area. The areas are 0.62 um.
- KLayout reported M5.f at the empty slots of the outer columns: Metal5 wider than 5 um with more than 10 um of parallel run needs 0.6 um of space. The VSS fill keeps 0.6 um from the next column.

- The channel's gain error before calibration was +0.18% at ff_hot against the 0.05% budget, and the ``loop_gain`` bench predicts +0.28%, +0.25% and +0.29% at tt, ss_cold and ff_hot for halves of 32 on the drawn cells (-0.06% on the schematic cells). The CSBP line runs beside TOPP in the int1_sw channel, so Cs1 carries about 10 fF more bottom-to-top coupling than 53/4 times the share of Cref1, and Cs1/Cref1 is 0.43% to 0.52% high. OIN and OIP run beside the output lines (about 30 fF a side), so with REVI = 0 that coupling sits across Ci1 and integrator 1's scale is 1.6% to 2.0% low, against 0.25% low with REVI = 1. A copy of the bench with these couplings cancelled and 0.70 fF added between each Cref1 bottom-plate line and its top-plate line, and with the amplifier reversed one cycle earlier, predicts +0.019% to +0.025%.
- The first amplifier output after the reversal is 1.1% to 1.7% low (C3, see amp_sc), which gives -0.04% to -0.05% of gain error. Reversing the amplifier one cycle earlier, at the falling edge of the first half's last integration cycle, brings that output to within 0.016% in a copy of the bench. It needs the sequencer and clk_gen and is not made.
- The first fit of ``loop_gain.tcl`` left 86 uV per cycle in the first half at ff_hot. A step whose phase 2 holds the amplifier's reversal carries the reversed output into the held V1 through the Cs1 bottom plates (about 0.3 mV). The script leaves those steps out.
- The int1_sw channel now carries VSS shields around the OTA input lines (OIN, OIP) and between each top-plate line and its Cs bottom-plate line. Shielding TOP from CSB alone gave a Cs1/Cref1 error of -0.21% at tt, because the capacitor array by itself gives Cs1 4.0 fF less bottom-to-top coupling than 53/4 times that of Cref1. The last 32 um of that shield therefore carries CSB, which brings the error to -0.011% at tt. If either cell changes, the spur length must be set again from a fresh extraction of both.
- With the channel shielded, OIP still coupled 2.7 to 3.0 fF to V1N and OOP, and SUMP 4.3 fF to V1P, through neighbouring stubs of the reset, chopper and settling switches in the device rows. Dummy pairs now divide those switch groups, every OI-to-output coupling is 0.2 to 0.4 fF, and the scale error of integrator 1 with REVI low fell from -0.47% to -0.26% at tt. ``loop_gain`` predicts -0.089% at tt and -0.115% at ff_hot. What is left is Ci1's wiring coupling inside int1_cap (38.3 to 38.7 fF against 33.5 fF, 32.0 fF of it SUM to V1), about 0.05% of scale a fF, and the first amplifier output after the reversal.

Channel offset
--------------

- The offset bench read -0.1 uV on the schematic cells and 11 to 18 uV on the drawn integrator, while the channel's shorted-input conversion on the schematic cells gave Doff = -3 at gain 20 and -5 at gain 16 (about -24 to -49 uV and -60 to -85 uV). The channel's parts were added to the offset bench one at a time, each run at tt without mismatch, gain 20, ZERO = 1 and one conversion in halves of 8 after the wake-up, with the drawn integrator. The figure is V1 after the sixth integration of each half, summed and divided by 12 G.

  =============================================================================  =========  =====  ======  ==========
  bench contents                                                                 figure     CPU s  points  iterations
  =============================================================================  =========  =====  ======  ==========
  phase sources, DAC at mid-excitation, integrator 2 and comparator 2 running    14.55 uV   261    25097   105888
  the same with the DAC on the bridge top and bottom, driven by comparator 1     15.17 uV   307    28542   119818
  the same without integrator 2 and comparator 2                                 15.12 uV   157    25211   102510
  the clock block from sequencer-level sources and kit buffers, with the above   -161.6 uV  1211   58578   256142
  =============================================================================  =========  =====  ======  ==========

  The clock-block run holds integrator 2 and comparator 2 and is clocked as the channel is, with CLK held low until the first settling cycle.

- With the clock block, V1 stepped to -42.2 mV when the reset of the second half opened, against +0.39 mV with phase sources. FORCE1 reaches the comparator through its level shifter about 10 ns after the falling CLK edge, but the clock generator opens P1, R1 and P1D only 130 to 192 ns after it. The comparator set its SR latch as soon as FORCE rose, so whenever the decision held through the reset cycle was -1, D1 and the Cref1 polarity flipped while the reference and top-plate switches were closed and R1 shorted Ci1. The charge of 2 Cref1 x Vexc ran through the reset switch, which opened before it had settled. The phase sources of the bench let FORCE rise together with the fall of P1, so the bench never saw it. Every reset in which D1 goes from -1 to +1 leaves this residue, and two of them in a conversion with halves of 32 give about -2.8 mV/G input-referred, close to the -2900 uV/G of the channel figures. The cause is the timing of FORCE against the phases, which FORCE never had to obey.
- Fix: FORCE no longer acts on the comparator's SR latch. An NMOS (2/0.45 um) beside the INP input device steers the strobe to +1, and its tail is off while the comparator is reset, so D changes only at a strobe, in phase 2 with the DAC switches open. The forced decision is taken at the strobe of the reset cycle, as before, and the latch holds it through the first integration. An off dummy on XN was tried for symmetry, but the clock-block run then stopped with "timestep too small" at 4.07 us in the supply ramp (30 us runs, reproduced), and it passed with the dummy or with the steering device left out, so the dummy was dropped. The comparator offset does not enter the unquantised raw offset.
- The offset bench now has the real tt phase timing (early copies open 130 ns after a CLK edge, delayed copies 62 ns later, the other phase closes 277 ns after it, REVI follows the rising edge by 193 ns and the level-shifted controls by 10 ns), the clock held low through power-down, and the DAC on the bridge top and bottom, driven by comparator 1. With the previous comparator it reads -404 uV at gain 16 and -353 uV at gain 24 at tt (V1 of -37 to -53 mV in every half, 404 CPU s). With the fix it reads 18.9 uV at gain 16 and 9.7 uV at gain 24, and 18.7 uV with ZERO = 1 at gain 16 (385 CPU s, 58645 points, 237746 iterations, three conversions). The shorted-input conversion is left out of the bench, because it read within 0.2 uV of the bridge and took the run past 6 CPU minutes.
- Agreement at gain 20, tt, ZERO = 1, halves of 8, with the fix: the clock block with integrator 2 and comparator 2 reads 13.8 uV (1321 CPU s, 58134 points, 254243 iterations), and the phase sources at the tt timing without them read 15.0 uV (170 CPU s, 24684 points, 100102 iterations), 1.2 uV apart.
- The channel's shorted-input conversion before the fix (tt, gain 20, halves of 32, drawn integrator) gives Doff = -5 (0 and -5 in the halves) and an unquantised raw offset of -51.6 uV. The clock-block run with the previous comparator gives V1 residues that, weighted as the channel weights them (31 samples of a reset residue and 465 of a per-integration residue in each half of 32), come to about -55 uV, with the -42 mV step in the second half alone, as in the channel. The bench figure itself weights a residue left at a reset 2.5 times as much as the channel, so only the per-integration part can be compared directly. The same weighting of the fixed run predicts about +15.7 uV (5.2 uV/V) for the channel. No channel run with the fixed comparator has been made.
- The bench after the fix, without mismatch, measured by running `signoff sim` on benches/offset.sp:

  ========  ===========  ===========  ==========  =====  ======  ==========
  corner    gain 16      gain 24      VCM         CPU s  points  iterations
  ========  ===========  ===========  ==========  =====  ======  ==========
  tt        19.15 uV     9.75 uV      1.5004 V    280    41723   169293
  ss_cold   12.23 uV     6.17 uV      1.0451 V    337    37853   153295
  ff_hot    25.74 uV     13.17 uV     1.8012 V    259    41987   168931
  ========  ===========  ===========  ==========  =====  ======  ==========

  These are 6.4, 5.8 and 7.1 uV/V at gain 16, under the 15 uV/V limit and above the 5 uV/V target. What is left is a per-integration residue of about 0.3 mV at V1 from the drawn first integrator (0 on the schematic cells), which reversal does not cancel because it enters after the amplifier.
- Without the dummy on XN the steering device loaded XP alone, and ``comp_force`` at tt gave a free decision of -1 for +1 mV at the input and failed ``forced_ok``: the extra drain load on XP is a comparator offset beyond 1 mV. The dummy is back with its source on VSS, not on TAIL, and ``comp_force`` at tt then gives forced_ok = 1, the forced decision 9.2 ns after the strobe and release 10.8 ns after the next one.

- The offset bench at gain 20, ZERO = 1 and halves of 8 read 15.0 uV, against +21.1 uV from the channel's shorted-input conversion in halves of 32 at tt. Timing the phase sources from the present clock generator moved it to 14.96 uV, and 5 ns phase edges to 14.70 uV, so timing was not the cause. The bench figure reads V1 after six integrations, where the decisions add up to zero. The channel sums V1 after every integration, so it also weights the residue left at the reset (2/(H-2) a half) and the error of the reference step in every sample after an odd count of decisions (1/(H-1)). The bench now reads V1 after each reset and after the fifth integration, and ``offset_figure.tcl -channel-half 32`` predicts the channel's raw offset from the three parts: 19.35 uV at tt, gain 20 (16.08 uV from integrations, -0.46 uV from resets, +3.73 uV from the reference error), 1.8 uV from the channel. A copy with integrator 2 and comparator 2 gave D + V2/Vr of 30.51, 22.79 and 19.22 uV at halves of 8, 16 and 32, where the parts predict 30.3, 22.83 and 19.37 uV.
- A copy of the channel deck at halves of 8 with the sequencer replaced by sources stopped with "timestep too small" (node inp) at 1.06 ms, and with a 200 ns maximum step at 1.21 ms, after every V1 reading the prediction needs. Its parts give 20.20 uV for halves of 32, 0.9 uV from the channel, so the clock block accounts for about 0.85 uV of the difference.
- The reference step of the drawn first integrator is 1.80% short of Vexc x 4/53 while REVI is low and 0.25% short while it is high (0.01% on the schematic cells). The cause is not found. Because it changes with the chopper state, a coupling between the summing and output nets across the chopper is the likely place. Integrator 2 takes its full step, so the shortfall acts as a mismatch between the two stages' references. It adds 3.7 uV at gain 20 to the raw offset of a shorted-input conversion in halves of 32. There is no fix yet.

Channel gain error
------------------

- The whole channel runs of attempt 5 give an exact D - Doff of 461.24, 461.12 and 461.04 at tt, ss_cold and ff_hot against the ideal 462.09 (0.18% to 0.23% low), while ``loop_gain`` predicts -0.089% (tt) and -0.115% (ff_hot). Block runs of the amplifier, both integrators and both comparators with phase sources (``benches/model_chain.sp`` through ``scripts/model_params.tcl``, ``signoff sim`` at each corner, 499, 486 and 555 CPU s) find two parts that the prediction leaves out, and the model built from them gives D = 230 + 233 and Doff = 0 + 1 at every corner, as the channel does.
- The prediction shortens only the first amplifier output of the second half. In the channel the bridge conversion follows the shorted-input conversion, whose second half runs with REV = 1, so its first half also starts from a different output. The chain run switches ZERO and REV together as the channel does, and the first output after that switch is 0.61%, 0.56% and 0.88% low at tt, ss_cold and ff_hot, against 1.18%, 1.13% and 1.69% after the reversal. C3 holds back the same fraction of the step from the last output in both cases (0.59%, 0.56% and 0.85%), and the model applies it that way. At tt this costs 0.26 count (0.057%), where the prediction counts 0.038% for the second half alone.
- The fit of ``loop_gain.tcl`` has no leak term. A free leak term in a fit of the chain in halves of 5 integrations at tt and ss_cold gives 0.8 to 1.0e-4 a cycle for both integrators and halves the largest misfit, against 8.6e-5 and 8.1e-5 from the integrator OTA's 81.9 and 82.5 dB. Taking that leak out of the fit moves the Cs1/Cref1 error at tt from -0.004% to +0.006% (first half), and the leak itself costs 0.09 count at tt in the model, most of it through Doff.
- With both parts the model gives D - Doff = 461.57, 461.63 and 461.44 at tt, ss_cold and ff_hot (-0.113%, -0.101% and -0.142%), with the residues of the offset deck without mismatch at tt and, at the other corners, the chain's own residue per integration in both input modes. The channel is lower by a further 0.33, 0.51 and 0.40 count. The model therefore reproduces the channel's D and Doff but not this part of its unquantised D - Doff.
- What was tried on the rest, all at tt and without mismatch: the offset deck in both input modes (505 CPU s) puts the bridge and ZERO residues 0.05 count apart at gain 20, so they are not the cause. The block chain driven in the channel's own sequence with halves of 8 (``benches/chain_sequence.sp``, 672 CPU s) gives D - Doff = 20.7897, and the model from the block runs and those residues 20.7848, 0.005 count (0.02%) apart. The same chain with the channel bench's 250 ns maximum step gives 20.7897 again (776 CPU s), so the time step is not the cause. What is left lies in what the channel has beyond these runs: the clock block with its level shifters and drivers, the kit buffers, and halves of 32. It is not found yet.
- ``loop_gain.sp``, and the chain runs above, took their phases from an earlier clock generator (the other phase closing 277 ns after a CLK edge) and strobed the comparators as P2 closed, while the channel now strobes from P1D. The chain decks now take the offset deck's timing of the present generator. The figures above come from runs on the earlier timing. On the present timing the model gives 461.57 at tt (chain runs of 494 CPU s) and 461.62 at ss_cold (the block runs of ``model_inl``, with that run's own residues), so the timing is not the cause either.

Simulation cost
---------------

- At ss_cold an iteration of the channel bench cost about three times as much as at tt, with the same points and iterations. Nearly all of the difference is LU factorization: an 800 us run at ss_cold spent 1558 of 2424 CPU s factoring, against 130 of 793 s at tt. Sparse orders the matrix at the first time point, where the battery is still at 0 V and every device is off, and keeps that order for the whole run, because it reorders only on a zero pivot. At -40 C many diagonal entries are then between 1e-15 and 1e-13 S, below the absolute pivot threshold pivtol of 1e-13, so off-diagonal pivots are taken and the factors carry 29002 fill-in entries against 4448 at tt (24010 against 3626 on the clock generator of 100 MOS). Temperature alone does it (30188 at tt, 3.0 V, -40 C), while ss, 2.1 V, the wcs passives and mismatch leave the ordering as at tt. The offset bench shows the same, with 5822 fill-in entries at ss_cold against 1510 at tt.
- ``pivtol=1e-20`` restores the ordering of tt at -40 C and leaves it unchanged at tt, ff_hot and a tt mismatch sample, where the run is identical to the present one. On the clock generator of 100 MOS an 800 us run at ss_cold takes 549 CPU s with it. On the clock generator of 160 MOS, ``pivtol=1e-15`` stopped at ss_cold with "timestep too small" at 5.96 us in the supply ramp, while ``pivtol=1e-20`` passed the first 100 us.
- ``.option klu`` gave the same decisions as Sparse on 800 us runs at tt, ss_cold, ff_hot and a tt mismatch sample on the clock generator of 160 MOS, and cut ss_cold from 2424 to 663 CPU s. On the clock generator of 100 MOS it stopped at tt with "timestep too small" (node inp) 22 ns after the CLK rising edge at 310 us, where Sparse runs through, so it is not used. KLU also breaks ``.noise``, so it could never go into the ``[spice]`` options.
- The channel bench stopped in the supply ramp with "timestep too small" (node inp) at tt, 3.0 V, -40 C (4.10 us) and at tt, 2.1 V, 27 C (5.45 us), with the present step control and with KLU at the same time point. Neither is a corner of the specification, and ss_cold, which combines both, runs through. The cause is not found, and there is no fix.

- Most points of each clock edge came from the truncation-error check on small charges. ngspice holds each charge to reltol x max(abs(q), chgtol) a step, so at reltol = 1e-4 and the default chgtol of 1e-14 every gate and junction charge of the switches, clock drivers and comparators was held to 1e-18 C. In the 1 us after a CLK edge at tt, 317 points fell at 0 to 40 ns (level-shifter outputs, first gates of the clock generator, comparator reset nodes), 175 at 60 to 100 ns (delayed copies and switch gates) and 254 at 160 to 200 ns (DAC switch nodes). With chgtol = 1e-13 an 800 us run needs half the points, with the same decisions and V1, V2 within 12 uV at every CLK edge at tt, ss_cold and ff_hot (433, 428 and 375 CPU s against 680, 727 and 592 s side by side). It was set in the channel bench and taken out again (next item).
- With chgtol = 1e-13 the channel bench on the clock generator that strobes from P1D stopped at tt with "timestep too small" (node inp) at 3.58 us in the supply ramp, after 223 points, where the same setting had run through on the generator that strobed from P2B. chgtol = 5e-14 and 2e-14 ran the first 100 us at tt on the new generator (1623 and 2001 points, 41.7 and 44.5 CPU s). No chgtol has been judged by whole runs at both settings at every corner, so the bench runs at the default again.
- chgtol = 3e-13 and 1e-12 stopped the channel bench at tt with "timestep too small" at 1.65 to 1.69 us in the supply ramp, after 17 or 18 accepted points. The cause is not found, so the bench stays at 1e-13.
- Whole runs on the shielded int1_sw (commit 231925b netlists, `signoff sim` with eight runs sharing the machine): chgtol = 5e-14 stopped at ff_hot with "timestep too small" at 2.59 us in the supply ramp. chgtol = 2e-14 ran through the ramp at all three corners but stopped at ss_cold at 5.06 ms (3121 CPU s, 163027 accepted points, about 38% fewer points than the default to that time). Neither survives every corner, so neither is used.
- A copy of the bench with the battery and the excitation at full voltage from the first time point, so that the channel starts powered down instead of from a ramp, did not find its operating point at any corner ("Transient op failed, timestep too small"), so the ramp stays.
- Trapezoidal integration (``.option method=trap`` after the header's gear) ran whole at tt, ss_cold and ff_hot beside runs at the default settings, to be judged run against run. A restart of the machine ended all of them at about 51 CPU minutes, when the trap runs were not clearly cheaper than the default ones at the same time, and no figure of either was kept. Trap is not judged and not used.
- Time-outs of one minute, set from the CPU time that ``scripts/bench_cost.tcl`` printed, cut every gain run in a clean-clone CI run on commit 60e420b. The printed time was that of the last analysis only, because the gain deck runs two and a ``reset`` clears ngspice's analysis figures, so a run of about 35 s was really 60 to 77 s. The script now prints each run's elapsed time as well, and the time-outs come from it, with a floor of two minutes.
- ``.option trtol`` in a deck has no effect beside XSPICE devices, which reset any trtol above 1 to 1. Only ``set xtrtol`` gets past that, and it was not screened.
- With 5 ns edges on the sequencer's outputs instead of 1 ns, the channel run stopped with "timestep too small" 17 to 18 ns after a rising CLK edge (260.017 us at the default chgtol, 760.018 us at 1e-13), and the 0 to 40 ns group kept its points (311 against 314 a cycle). The edges stay at 1 ns.

channel
-------

- The whole channel at tt (attempt 2, previous clock generator and comparator) gave 33 LSB, with Doff = -5 and a raw offset of -51.6 uV, from FORCE setting the comparator latch while the DAC and reset switches were closed (see channel offset).
- With the comparator fix and the new clock generator (attempt 3, `signoff sim` beside CI), ff_hot gave 13 LSB and Doff = +1, but tt gave -53 LSB: the first half of the bridge conversion counted D = 216 against 230, and V2 held 2.85 V after the final strobe, far outside integrator 2's range. The shorted-input conversion of the same run was exact (Doff = +1).
- A whole run at ss_cold on the same netlists showed the cause before it stopped with "timestep too small" at 5.21 ms (4411 CPU s, 203047 points). In the bridge conversion comparator 1 decided -1 whenever V1 was +0.233 V and +1 only from +0.311 V up, so V1 ran between +0.23 and +0.47 V instead of around zero, and integrator 2, which takes V1 as its input, ramped to 2.04 V and stayed there. The new clock generator took STB from P2B, so the comparators strobed as the P2 switches closed. Cs2 loading V1 through those switches pulled V1 from +0.233 V to -0.046 V within 4 ns, before comparator 1 had regenerated. The previous generator drove STB and P2 from the same node (E2B), STB on the lighter load, and its tt run (attempt 2) did not show the failure. STB now comes from P1D, so the comparators decide once both integrators have stopped integrating and about 80 ns before P2 closes. The clocks bench reports this as ``strobe_lead_ns`` (87.6, 151.4 and 81.9 ns at tt, ss_cold and ff_hot, 67.8 ns at ss, 3.6 V, -40 C) and ``strobe_after_open_ns``, and no longer counts STB as a phase-2 switch in the non-overlap. The ``loop_gain`` bench on the drawn cells had shown the same race at ff_hot before the fix, with V1 pulled from +133 mV to -28 mV within 12 ns of P2 closing and comparator 1 deciding -1.
- With the P1D strobe (attempt 4, commit 1bbe0d3 netlists, default chgtol, `signoff sim` beside CI) the bridge conversion counts D = 232 and 233 against 230 and 231 at tt and at ss_cold, V2 at the end of each phase 2 stays within 0.44 V (tt) and 0.28 V (ss_cold), and the code is 3590 against 3577 at both corners (13 LSB, two steps). The exact D - Doff is 463.24 at tt and 463.00 at ss_cold against 462.09, a gain error of +0.25% and +0.20%, which is the drawn first integrator's gain error that ``loop_gain`` predicts (+0.28% and +0.25%). channel_tt therefore still misses its 12 LSB by one step.
- Fix: the shielded int1_sw (merge commit 9cea3e9, see gain error above). With it (attempt 5, `signoff sim` with a 240-minute time-out; tt on commit 231925b netlists, ss_cold and ff_hot on be297fa, which has the same netlists) the code is 3584 against 3577 at all three corners, 7 LSB or one step, and channel_tt and channel are met. At ss_cold and ff_hot Doff is 0 + 1 and D is 230 + 233 against 230 + 231. The exact D - Doff is now 0.18% to 0.23% low, about twice what ``loop_gain`` predicts for the same cells (-0.089% at tt, -0.115% at ff_hot); that difference is not analysed yet. The rows stay open in CI because a whole run takes 92 to 96 CPU minutes (5497, 5773 and 5500 s).

Channel bench by conversion
---------------------------

- The first run of the split bench at tt (four processes side by side, 3547 to 3645 CPU s each, 47.8 to 49.0 CPU s a cycle beside seven other runs) stopped every process 50 us before its conversion reported, and every measure failed. The bench's sequencer is never reset, because Icarus sees no edge on reset_n while the bench holds it low from the first time point, so it leaves power-down one cycle later than the schedule assumed. The shorted-input conversion reports at 3710 us and the bridge conversion at 3760 us. The processes now stop 10 us after those reports, at 3.72 and 3.77 ms. The bench exited non-zero on that run, as it must.
- A second run at tt on the corrected stops was ended at about 43 CPU minutes, before any process had reported, when the shell that had started it closed. Its logs hold no figure, and it is not counted as an attempt.
- In the clean-clone CI run of commit 49952f4 every process at every corner ran to its stop (4182 to 4385 CPU s at tt, 55.5 to 58.9 CPU s a cycle beside 12 other runs; 4237 to 4314 s at ss_cold, 3721 to 3760 s at ff_hot), and the measures found the valid pulses, but every sequencer log lacked the conversion that mattered, so the bench stopped with "0 conversions" and gave no figure. The bench top level writes a conversion at the rising edge after its valid pulse, 50 us after the report, and the stops lay 10 us after the report. Each process now stops one cycle later, at 3.77 and 3.82 ms. The V2 that the same runs read after the final strobe gives unquantised values 1.7116 (Doff) and 462.962 (D, if D = 463) at tt, against 1.7118 and 462.9507 in the sequential run on the same netlists.

Offset bench in both input modes
--------------------------------

- With the shorted-input sequences at gains 20 and 24 entered from one another with ZERO held, the copy with the moved ZERO short (``tests/faults/amp_zero_short_at_pins.patch``) stopped in ``offset_figure.tcl`` at tt, because the fifth reading at gain 20 did not hold one reference step. The gain had changed while ZERO kept the amplifier's inputs shorted, so that sequence started from the wrong state. Each shorted-input sequence at gains 24 and 20 now starts from a bridge sequence, as the product's ZERO conversion follows a bridge conversion, and the patched copy gives a figure (-55 LSB at tt without mismatch).
- The deck misses its budget of 9 CPU minutes at the slowest corner: 612 to 624 s at ss_cold and 546 to 552 s at ff_hot (483 to 486 s at tt), each beside seven to nine other runs. The first order of the sequences took 613 to 619 s at ss_cold. About ten cycles fewer would meet it, for example one reset shared by the gain 16 and gain 20 sequences, or halves of a reset and one integration for the shorted-input sequences with the reference part taken from the bridge sequences. Neither was run, so the bench's time-out is 14 minutes.

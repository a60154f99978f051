Design review
=============

The architecture plan was reviewed twice before the circuits were drawn, the changed timing once more, and the plan again after the first whole-channel runs (DR22 to DR31). Each row below is a fault that a reviewer worked through by hand, the fix that went into the plan, and the test or run in this project that covers it. A row marked open names the part that is not built yet, and that part is listed in ``signoff/pending``.

=====  ========  ============================================================  ============================================================  ================================================================
ID     Severity  Failing case                                                  Fix                                                           Test or run
=====  ========  ============================================================  ============================================================  ================================================================
DR1    serious   The last V1 of each half was lost at the reversal reset, and  Integrator 2 takes the last V1 in a tail cycle, and D         ``ideal_v2_exact`` and ``ideal_by_hand`` in
                 every decision weight was one too high (3.6 LSB of            weights each decision by the integrator-2 integrations it     ``tests/cases/ideal_code.tcl``; the channel bench against the
                 quantisation error).                                          reaches.                                                      ideal code. INL row open (model).
DR2    serious   At halves of 32 the channel row summed to 13.5 LSB against    The row compares the calibrated code with the ideal code of   Channel bench (``error_lsb``, ``offset_raw_lsb``) with the
                 12 when compared with a fixed code.                           the same sequence, and gain error gets 0.2% of the budget.    tested ``scripts/channel_error.tcl`` and
                                                                                                                                             ``scripts/ideal_code.tcl``.
DR3    serious   Gain 24 put the first stage at 96% of its reference, with V2  References at Vexc x 4/53 (5/53 at gain 24) and K scaled by   ``ideal_full_scale`` at each gain; gain bench at 16, 20 and 24;
                 at 20 Vr.                                                     gain.                                                         channel bench at gain 20. V2 peak of the model open.
DR4    serious   Offset storage in unity feedback on the Cs array needs about  Correlated double sampling with a holding capacitor,          ``amp_ota_ac`` in both phase configurations at every corner;
                 600 uS of second-stage gm, and a separate storage capacitor   feedback factor near 1/(G+1) in both phases.                  noise and gain benches.
                 adds 9 uV rms.
DR5    serious   A level shifter sized at ss_cold fails at ss, 3.6 V, -40 C,   Shifter with strong pull-downs and current-limited pull-ups,  ``make crossings`` (``doc/crossings.rst``): every shifter
                 VDDL 1.08 V, inside the battery range.                        sized at that crossing.                                       flips at all four crossings, worst delay 12.2 ns at ss, 3.6 V,
                                                                                                                                             -40 C; the channel bench drives the shifters at every corner.
DR6    serious   After power-down the amplifier OTA sits at ground and stores  Every OTA input held at VCM and its outputs shorted during    Channel bench from a supply ramp and PD at every corner in CI;
                 -VCM as its offset at ss_cold.                                eight settling cycles (SETTLE).                               ``amp_wake`` at ss_cold from clamped ground nodes (gain 20.000
                                                                                                                                             after settling).
DR7    moderate  A constant-gm bias on rhigh gives 2.2 times the current at    Bias resistor in rppd.                                        ``bias_start`` at every corner; channel bench supply current.
                 ff_hot.
DR8    moderate  The VCM divider leaks 755 nA in power-down.                   PD switch in the divider.                                     ``powerdown`` at ff_hot.
DR9    moderate  Eight channel conversions and 30 offset runs exceed the CI    CPU time of each bench recorded, CI planned from it.          Bench CPU times and the CI time in the README.
                 aim.
DR10   moderate  64 + 2 + 64 cycles is 6.5 ms.                                 128 cycles, reset in the first cycle of each half.            ``ideal_norm`` tests; logic bench open.
DR11   serious   V1 at the end holds only the second half, with integrator     Figure is V1 at the end of each half's last integration,      ``offset_known`` and ``offset_log`` in
                 1's raw offset at full size.                                  summed and divided by the gain and the integrations.          ``tests/cases/offset_figure.tcl``; offset bench at every corner
                                                                                                                                             with ten seeds.
DR12   moderate  The 4 LSB agreement row is 1.3 steps of D at halves of 32.    The model carries each comparator's and integrator's offset   Open (model and agreement bench).
                                                                               and gain.
DR13   serious   No port carried the forced first decision, and the            FORCE1 and FORCE2 hold the SR latch at +1 for the strobe      ``comp_force`` at tt with the input at the trip point (forced_ok
                 comparator could overwrite it, 97 LSB at gain 20.             after a reset and the first integration, and the sequencer    = 1); the sequencer and ideal code count +1. Logic bench open.
                                                                               counts +1.
DR14   serious   The calibrated zero code reads 0 for any offset, because the  The offset bench measures the balanced bridge and ZERO = 1    Offset bench (``offset_uv``, ``offset_zero_uv``). Model row
                 model had one residue for two input paths.                    apart.                                                        open.
DR15   serious   OTA outputs tied to VCM (1.9 MOhm) during settling move it    Each OTA's outputs are shorted together during settling and   Offset bench prints ``vcm_settle_v`` at every corner with ten
                 by 0.38 V.                                                    nothing draws DC current from VCM.                            seeds.
DR16   serious   RST1 was already high in the phase 2 where Cs2 samples the    The clock generator closes the reset switches in phase 1      Row ``reset_phase1_only`` on ``clocks`` at every corner (42 to
                 last V1.                                                      only.                                                         49 uV, limit 10 mV), planted fault ``rst1_ungated``; channel
                                                                                                                                             bench against the ideal code.
DR17   serious   Without noise, one conversion keeps 1.9 LSB of quantisation   Comparator 2's decision on the final V2 is counted.           ``ideal_quantisation`` at each gain (within 1.3 LSB). INL row
                 error.                                                                                                                      open (model).
DR18   moderate  The offset figure divided by 16 cycles while 14 integrated.   Divide by the integrations that take place (12 with halves    ``offset_known`` and ``offset_log``.
                                                                               of 8).
DR19   moderate  A separate reset and tail cycle made 130 cycles.              Each half is a reset cycle, 62 integrations and a tail        ``ideal_norm`` (M = 3906 and 930); logic bench open.
                                                                               cycle.
DR20   moderate  At gain 24 V2 reached 3.95 Vr after two reset samples.        Merged reset and Cref of 5 units at gain 24.                  Model V2 peak over a sweep, open.
DR21   moderate  The +2.5 mV/V point is clamped to 4095.                       INL fitted on the unclamped code.                             ``scripts/ideal_code.tcl`` prints ``code_unclamped``; INL row
                                                                                                                                             open.
DR22   serious   An ideal modulator whose raw offset calibration removes       Budget of rounding 7 LSB, gain 3 LSB and decision             ``scripts/ideal_code.tcl`` takes ``-offset``;
                 exactly still moves the calibrated code by 0 to +7 LSB at     differences 2 LSB, with the whole channel's raw offset after  ``ideal_offset_one_step`` holds an offset sweep to 15 uV/V
                 gain 20, halves of 32, under 45 uV, and by up to 13 LSB       cancellation under 45 uV at every gain.                       within one step at gain 20. The channel bench prints D and Doff
                 beyond, because D and Doff round at different points.                                                                       of each half and their exact values beside the ideal ones.
DR23   serious   The offset bench with ideal phase sources read -0.1 uV while  The offset bench holds whatever sets the channel's raw        The parts were added one at a time (``doc/failures.rst``,
                 the channel's shorted-input conversion gave Doff = -3 at      offset, found by adding one part at a time, and runs at the   channel offset): the clock block showed FORCE setting the latch
                 gain 20 and -5 at gain 16.                                    worst gain.                                                   while the DAC and reset switches were closed, fixed in ``comp``.
                                                                                                                                             The offset bench now has the channel's wake-up, phase timing and
                                                                                                                                             DAC, and ``offset_cancelled`` is judged on it at every corner
                                                                                                                                             with ten seeds; the channel bench prints ``offset_raw_uv``
                                                                                                                                             beside it.
DR24   serious   A channel run took 107 CPU minutes at tt and 2.8 times as     Budget of 25 CPU minutes at tt and 45 at the slowest corner;  Clock generator with three events an edge and 100 MOS
                 much an iteration at ss_cold.                                 fewer clock events and devices; a step control that survives  (``clocks`` from 48.6 to 24.7 CPU s at tt, a 400 us channel run
                                                                               every corner.                                                 from 311.5 to 242.6 s). CI prints every run's CPU seconds,
                                                                                                                                             points and iterations. Budget still missed, the channel rows
                                                                                                                                             stay in ``signoff/pending``.
DR25   serious   D - Doff is even, so the calibrated code moves in steps of    The row is budgeted in steps; gain error under 0.05% and raw  ``ideal_step_sweep_ran`` prints the steps found over offset,
                 6.65 LSB at gain 20, and a 0.2% gain error is half a step.    offset under 15 uV/V; a finer step is bought if two steps     gain error of +-0.2% and comparator offsets (0, 1 or 2 steps).
                                                                               appear.                                                       Channel runs: the whole-channel runs at tt and ff_hot in the
                                                                                                                                             README.
                                                                                                                                             ``loop_gain`` fits each integrator's step and predicts the
                                                                                                                                             gain error at halves of 32: +0.28% at tt and +0.29% at ff_hot
                                                                                                                                             on the drawn int1, -0.06% on schematic cells (README).
                                                                                                                                             The whole channel gave +0.20% to +0.25% on that cut (attempt
                                                                                                                                             4, 13 LSB at every corner). The shielded int1_sw predicts
                                                                                                                                             -0.089% at tt and -0.115% at ff_hot, and its channel runs
                                                                                                                                             give 7 LSB at tt, ss_cold and ff_hot (attempt 5).
DR26   serious   The 4 LSB agreement row is smaller than one step, so the      The model takes residues at the gain it runs at, matched to   Open: the model and the agreement bench are not built
                 model must reproduce D and Doff exactly.                      the channel's exact raw offset within about 0.05 count.       (``signoff/pending``).
DR27   serious   Agreement within one step of Doff passes a broken bench, and  The channel prints its exact raw offset, and the offset       At tt, gain 20, the offset bench with phase sources reads 15.0
                 the bench ran with the DAC off.                               bench agrees with it within 2 uV at gain 20 with its DAC      uV and with the clock block 13.8 uV; the channel before the
                                                                               driven by its comparators.                                    comparator fix read -51.6 uV exact, which the clock-block bench
                                                                                                                                             with the old comparator reproduced as about -55 uV when weighted
                                                                                                                                             as the channel weights it.
                                                                                                                                             The bench now also reads V1 after each reset and after the fifth
                                                                                                                                             integration, and ``offset_figure.tcl -channel-half 32`` predicts
                                                                                                                                             the channel's raw offset from its integration, reset and
                                                                                                                                             reference parts: +19.35 uV at tt, gain 20, against the channel's
                                                                                                                                             +21.1 uV (1.75 uV apart, comparators strobing from P2B); a copy
                                                                                                                                             with integrator 2 at halves of 32 read +19.22 uV (README).
                                                                                                                                             On the P1D strobe the prediction is +19.52 uV and the channel
                                                                                                                                             reads +21.23 uV at tt (attempt 4), 1.71 uV apart.
DR28   serious   The offset is about A + B/G, so the worst gain can move       After one wake-up the offset bench runs 8 + 8 cycles at gain  ``offset_uv`` is the larger magnitude of gains 16 and 24 after
                 between 16 and 24.                                            16 and at gain 24 and takes the larger magnitude.             one wake-up (``offset_g16_uv``, ``offset_g24_uv``), in ``signoff
                                                                                                                                             run`` at every corner with ten seeds.
DR29   serious   The CPU budgets of CI did not add up.                         CI is budgeted as cycles times CPU seconds a cycle at each    The schedule and the measured CPU of each bench in the README;
                                                                               corner plus the build, on 8 cores within 110 minutes.         CI prints every run's CPU seconds, points and iterations
                                                                                                                                             (``scripts/bench_cost.tcl``).
DR30   moderate  With coincident rising edges a phase-to-phase non-overlap     Non-overlap from the last switch of a phase to open, delayed  Rows ``clock_non_overlap`` and ``clock_bottom_plate_delay`` over
                 leaves 20 ns between two bottom-plate switches on one plate   and gated copies included; cross-coupling from the delayed    every copy at every corner, and ``clocks`` at the DR5 crossings
                 at ff_hot.                                                    copies; enables before the delay stage.                       (68.5 ns and 41.5 ns at ss, 3.6 V, -40 C).
DR31   moderate  At gain 16 one step of the product conversion is 1.98 LSB,    The residue difference stays under one count at every gain,   Open: ``model_zero`` is not built (``signoff/pending``).
                 so two steps fail the zero-code row once the residues differ  and the zero-code model runs at each gain.
                 by a count.
=====  ========  ============================================================  ============================================================  ================================================================

Design review
=============

The architecture plan was reviewed twice before the circuits were drawn, the changed timing once more, the plan again after the first whole-channel runs (DR22 to DR31), and once more when the channel bench was split by conversion to run in CI (DR32 to DR36). Each row below is a fault that a reviewer worked through by hand, the fix that went into the plan, and the test or run in this project that covers it. A row marked open names the part that is not built yet, and that part is listed in ``signoff/pending``.

=====  ========  ============================================================  ============================================================  ================================================================
ID     Severity  Failing case                                                  Fix                                                           Test or run
=====  ========  ============================================================  ============================================================  ================================================================
DR1    serious   The last V1 of each half was lost at the reversal reset, and  Integrator 2 takes the last V1 in a tail cycle, and D         ``ideal_v2_exact`` and ``ideal_by_hand`` in
                 every decision weight was one too high (3.6 LSB of            weights each decision by the integrator-2 integrations it     ``tests/cases/ideal_code.tcl``; the channel bench against the
                 quantisation error).                                          reaches.                                                      ideal code; the model's ``inl_lsb`` (1.35 LSB at tt and 1.22 LSB
                                                                                                                                             at ss_cold in ``signoff sim`` runs of ``model_inl``; the
                                                                                                                                             clean-clone CI run of commit 49952f4 cut the bench at 25
                                                                                                                                             minutes, so no CI figure yet).
DR2    serious   At halves of 32 the channel row summed to 13.5 LSB against    The row compares the calibrated code with the ideal code of   Channel bench (``error_lsb``, ``offset_raw_lsb``) with the
                 12 when compared with a fixed code.                           the same sequence, and gain error gets 0.2% of the budget.    tested ``scripts/channel_error.tcl`` and
                                                                                                                                             ``scripts/ideal_code.tcl``.
DR3    serious   Gain 24 put the first stage at 96% of its reference, with V2  References at Vexc x 4/53 (5/53 at gain 24) and K scaled by   ``ideal_full_scale`` at each gain; gain bench at 16, 20 and 24;
                 at 20 Vr.                                                     gain.                                                         channel bench at gain 20; ``model_inl`` prints the model's V2
                                                                                                                                             peak at gain 24 (0.791 V, 2.79 Vr at tt and 0.555 V, 2.80 Vr at
                                                                                                                                             ss_cold, ``signoff sim`` runs).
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
DR12   moderate  The 4 LSB agreement row is 1.3 steps of D at halves of 32.    The model carries each comparator's and integrator's offset   The model carries both comparators' offsets and each
                                                                               and gain.                                                     integrator's scale, ratio, leak and offset from block runs
                                                                                                                                             (``scripts/model_params.tcl``). ``make agreement`` runs the
                                                                                                                                             channel bench at tt at three inputs and prints each code pair.
                                                                                                                                             The row is pending in CI because of the schedule (DR33), and it
                                                                                                                                             has no figure yet: the clean-clone CI run of commit 49952f4 ran
                                                                                                                                             the three inputs but lost their D to the stop fault of the bench
                                                                                                                                             (``doc/failures.rst``).
DR13   serious   No port carried the forced first decision, and the            FORCE1 and FORCE2 hold the SR latch at +1 for the strobe      ``comp_force`` at tt with the input at the trip point (forced_ok
                 comparator could overwrite it, 97 LSB at gain 20.             after a reset and the first integration, and the sequencer    = 1); the sequencer and ideal code count +1. Logic bench open.
                                                                               counts +1.
DR14   serious   The calibrated zero code reads 0 for any offset, because the  The offset bench measures the balanced bridge and ZERO = 1    The offset bench runs both input modes at every gain; the model
                 model had one residue for two input paths.                    apart.                                                        takes the bridge and ZERO residues as separate parameters, and
                                                                                                                                             ``zero_error_lsb`` is judged at every corner with ten seeds (-2
                                                                                                                                             to +2 LSB at tt and ss_cold over ten seeds and -2 to 0 LSB at
                                                                                                                                             ff_hot over four (six cut by the time-out) in the clean-clone CI
                                                                                                                                             run of commit 49952f4).
DR15   serious   OTA outputs tied to VCM (1.9 MOhm) during settling move it    Each OTA's outputs are shorted together during settling and   Offset bench prints ``vcm_settle_v`` at every corner with ten
                 by 0.38 V.                                                    nothing draws DC current from VCM.                            seeds.
DR16   serious   RST1 was already high in the phase 2 where Cs2 samples the    The clock generator closes the reset switches in phase 1      Row ``reset_phase1_only`` on ``clocks`` at every corner (42 to
                 last V1.                                                      only.                                                         49 uV, limit 10 mV), planted fault ``rst1_ungated``; channel
                                                                                                                                             bench against the ideal code.
DR17   serious   Without noise, one conversion keeps 1.9 LSB of quantisation   Comparator 2's decision on the final V2 is counted.           ``ideal_quantisation`` at each gain (within 1.3 LSB);
                 error.                                                                                                                      ``inl_lsb`` of single noise-free model conversions (1.35 LSB at
                                                                                                                                             tt and 1.22 LSB at ss_cold in ``signoff sim`` runs of
                                                                                                                                             ``model_inl``; the clean-clone CI run of commit 49952f4 cut the
                                                                                                                                             bench at 25 minutes, so no CI figure yet).
DR18   moderate  The offset figure divided by 16 cycles while 14 integrated.   Divide by the integrations that take place (12 with halves    ``offset_known`` and ``offset_log``.
                                                                               of 8).
DR19   moderate  A separate reset and tail cycle made 130 cycles.              Each half is a reset cycle, 62 integrations and a tail        ``ideal_norm`` (M = 3906 and 930); logic bench open.
                                                                               cycle.
DR20   moderate  At gain 24 V2 reached 3.95 Vr after two reset samples.        Merged reset and Cref of 5 units at gain 24.                  ``model_inl`` sweeps gain 24 with both comparator thresholds
                                                                                                                                             moved by 1 nV each way, so every exact tie is taken both ways,
                                                                                                                                             and prints the peak of V2 (0.791 V, 2.79 Vr at tt and 0.555 V,
                                                                                                                                             2.80 Vr at ss_cold, ``signoff sim`` runs).
DR21   moderate  The +2.5 mV/V point is clamped to 4095.                       INL fitted on the unclamped code.                             ``scripts/ideal_code.tcl`` and the model print the unclamped
                                                                                                                                             code, and ``inl_figure.tcl`` fits all 33 points on it (tests
                                                                                                                                             ``inl_*`` in ``tests/cases/model_inl.tcl``).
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
DR26   serious   The 4 LSB agreement row is smaller than one step, so the      The model takes residues at the gain it runs at, matched to   The model reproduces D = 230 + 233 and Doff = 0 + 1 at every
                 model must reproduce D and Doff exactly.                      the channel's exact raw offset within about 0.05 count.       corner, as the channel does. Two parts of the channel's gain
                                                                                                                                             error that ``loop_gain`` leaves out were found with block runs
                                                                                                                                             (the short first output after the shorted-input conversion,
                                                                                                                                             0.057% at tt, and the integrators' leak), and the model's D -
                                                                                                                                             Doff is 461.57, 461.62 and 461.44 against the channel's 461.24,
                                                                                                                                             461.12 and 461.04. The rest (0.33 to 0.51 count) is not found
                                                                                                                                             (``doc/failures.rst``).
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
DR31   moderate  At gain 16 one step of the product conversion is 1.98 LSB,    The residue difference stays under one count at every gain,   ``offset`` prints the residue difference in counts at gains 16,
                 so two steps fail the zero-code row once the residues differ  and the zero-code model runs at each gain.                    20 and 24 and the model's zero code at each (-1.16 to +0.49
                 by a count.                                                                                                                 count at gain 16, -0.04 to +0.14 at gain 20 and -0.34 to +0.09
                                                                                                                                             at gain 24 over that CI run; the one-count budget is missed at
                                                                                                                                             gain 16 by ss_cold seed 4, whose zero code is still -2 LSB).
DR32   serious   Each split process repeats the supply ramp and the settling   The budget is a rate, 36 CPU s a simulated cycle beside a     ``channel`` runs one process a conversion
                 cycles, so a bridge process is 53% of a whole run, past a     full CI; each process gets its time-out from its measured     (``scripts/channel_bench.tcl``), the bridge process entered from
                 60-minute time-out at the rates of attempt 4.                 time plus 30%; the split is proven once against a sequential  the REV = 1 tail cycle of a shorted-input conversion by the
                                                                               run.                                                          bench wrapper ``benches/channel_sequencer_tail.sv``. The split
                                                                                                                                             was run at every corner in the clean-clone CI run of commit
                                                                                                                                             49952f4, where the processes stopped before the bench top level
                                                                                                                                             logged their conversions, so D was lost; the V2 that the same
                                                                                                                                             runs read gives unquantised Doff 1.7116 and D 462.962 (if D =
                                                                                                                                             463) at tt against 1.7118 and 462.9507 in a sequential run on
                                                                                                                                             the same netlists (6306 CPU s). The stops are now one cycle
                                                                                                                                             later, and D of each half has not yet been compared. Rate 55.5
                                                                                                                                             to 58.9 CPU s a cycle at tt and ss_cold and 49.4 to 50.5 s at
                                                                                                                                             ff_hot beside 12 other runs in that CI run (3721 to 4385 CPU s a
                                                                                                                                             process), so the 36 s budget is missed.
DR33   serious   Nine long processes on 8 cores put two in series, past the    The schedule counts processes, long ones first, 8 long        The clean-clone CI run of commit 49952f4 took 105.6 minutes for
                 120-minute landing limit.                                     processes.                                                    the spec check alone (offset runs first, 32 minutes, then the
                                                                                                                                             channel processes beside the INL and small benches, 73 minutes),
                                                                                                                                             and make test about 131 minutes. The agreement inputs now run by
                                                                                                                                             ``make agreement`` outside CI (model_agreement pending), int1
                                                                                                                                             runs beside todzero, and the planted ZERO fault sits in
                                                                                                                                             ``signoff/int1.toml``; the schedule is in the README.
DR34   serious   ZERO at both gains added 32 cycles to the offset run, past    Offset run budget of 9 minutes at the slowest corner; the     The offset deck keeps its 8 + 8 cycles at gains 16 and 24 and
                 its time-out.                                                 other sequences as short as separates the parts.              adds four conversions of a reset and two integrations a half. In
                                                                                                                                             the clean-clone CI run of commit 49952f4 a run took 521 to 595
                                                                                                                                             CPU s at tt, 613 to 664 s at ss_cold and 524 to 537 s at ff_hot
                                                                                                                                             beside the channel processes, so the 9-minute budget is missed
                                                                                                                                             (``doc/failures.rst``).
DR35   serious   The lock read the zero-code row from a bench that a merged    The row reads ``offset.zero_error_lsb``; the offset bench     -2 to +2 LSB at tt and ss_cold over ten seeds and -2 to 0 LSB at
                 bench does not print, and gains 16 and 24 alone miss gain     runs both modes at every gain, and the model converts at      ff_hot over four (six cut by the time-out) in the clean-clone CI
                 20.                                                           every gain.                                                   run of commit 49952f4; planted fault ``amp_zero_short_at_pins``
                                                                                                                                             (the ZERO short moved to the input pins) is caught by ``signoff
                                                                                                                                             sim`` of the offset bench at tt on two seeds (caught in the
                                                                                                                                             clean-clone CI run of commit 49952f4, where the two faults of
                                                                                                                                             ``signoff/todzero.toml`` took 966 s).
DR36   moderate  Comparing raw conversions drops Doff, so a model whose ZERO   Calibrated codes compared at three inputs, with D, Doff and   ``scripts/channel_agreement.tcl`` compares calibrated codes and
                 path reads high passes.                                       their unquantised values for both.                            refuses a model code that its own D and Doff do not give (tests
                                                                                                                                             in ``tests/cases/agreement``). No figure yet (see DR12).
=====  ========  ============================================================  ============================================================  ================================================================

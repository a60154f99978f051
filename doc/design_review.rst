Design review
=============

The architecture plan was reviewed twice before the circuits were drawn, and the changed timing once more. Each row below is a fault that a reviewer worked through by hand, the fix that went into the plan, and the test or run in this project that covers it. A row marked open names the part that is not built yet, and that part is listed in ``signoff/pending``.

=====  ========  ======================================================================  ======================================================================  ==========================================================================
ID     Severity  Failing case                                                            Fix                                                                     Test or run
=====  ========  ======================================================================  ======================================================================  ==========================================================================
DR1    serious   The last V1 of each half was lost at the reversal reset, and every      Integrator 2 takes the last V1 in a tail cycle, and D weights each      ``tests/cases/ideal_code.tcl`` (``ideal_v2_exact``, ``ideal_by_hand``);
                 decision weight was one too high (3.6 LSB of quantisation error).       decision by the integrator-2 integrations it reaches.                   the channel bench against the ideal code. INL row open (model).
DR2    serious   At halves of 32 the channel row summed to 13.5 LSB against 12 when      The row compares the calibrated code with the ideal code of the same    Channel bench (``error_lsb``, ``offset_raw_lsb``) with the tested
                 compared with a fixed code.                                             sequence, and gain error gets 0.2% of the budget.                       ``scripts/channel_error.tcl`` and ``scripts/ideal_code.tcl``.
DR3    serious   Gain 24 put the first stage at 96% of its reference, with V2 at 20 Vr.  References at Vexc x 4/53 (5/53 at gain 24) and K scaled by gain.       ``ideal_full_scale`` at each gain; gain bench at 16, 20 and 24; channel
                                                                                                                                                                 bench at gain 20. V2 peak of the model open.
DR4    serious   Offset storage in unity feedback on the Cs array needs about 600 uS     Correlated double sampling with a holding capacitor, feedback factor    ``amp_ota_ac`` in both phase configurations at every corner; noise and
                 of second-stage gm, and a separate storage capacitor adds 9 uV rms.     near 1/(G+1) in both phases.                                            gain benches.
DR5    serious   A level shifter sized at ss_cold fails at ss, 3.6 V, -40 C, VDDL       Shifter sized at that crossing.                                         ``make crossings`` (result in the README); the channel bench drives the
                 1.08 V, inside the battery range.                                                                                                               shifters at every corner in CI.
DR6    serious   After power-down the amplifier OTA sits at ground and stores -VCM as    Every OTA input held at VCM and its outputs shorted during eight        Channel bench, which ramps the supply from 0 V and starts at PD, at
                 its offset at ss_cold.                                                  settling cycles (SETTLE).                                               every corner in CI.
DR7    moderate  A constant-gm bias on rhigh gives 2.2 times the current at ff_hot.      Bias resistor in rppd.                                                  ``bias_start`` at every corner; channel bench supply current.
DR8    moderate  The VCM divider leaks 755 nA in power-down.                             PD switch in the divider.                                               ``powerdown`` at ff_hot.
DR9    moderate  Eight channel conversions and 30 offset runs exceed the CI aim.         CPU time of each bench recorded, CI planned from it.                    Bench CPU times in the README.
DR10   moderate  64 + 2 + 64 cycles is 6.5 ms.                                           128 cycles, reset in the first cycle of each half.                      ``ideal_norm`` tests; logic bench open.
DR11   serious   V1 at the end holds only the second half, with integrator 1's raw       Figure is V1 at the end of each half's last integration, summed and     ``tests/cases/offset_figure.tcl`` (each sign, both orders, a log);
                 offset at full size.                                                    divided by the gain and the integrations.                               offset bench at every corner with ten seeds.
DR12   moderate  The 4 LSB agreement row is 1.3 steps of D at halves of 32.              The model carries each comparator's and integrator's offset and gain.   Open (model and agreement bench).
DR13   serious   No port carried the forced first decision, and the comparator could     FORCE1 and FORCE2 hold the SR latch at +1 for the strobe after a        ``comp_force`` run with the comparator offset of each sign; the
                 overwrite it, 97 LSB at gain 20.                                        reset and the first integration; the sequencer counts +1.               sequencer and ideal code count +1. Logic bench open.
DR14   serious   The calibrated zero code reads 0 for any offset, because the model      The offset bench measures the balanced bridge and ZERO = 1 apart.       Offset bench (``offset_uv``, ``offset_zero_uv``). Model row open.
                 had one residue for two input paths.
DR15   serious   OTA outputs tied to VCM (1.9 MOhm) during settling move it by 0.38 V.   Each OTA's outputs are shorted together during settling and nothing     Offset bench prints ``vcm_settle_v`` at every corner with ten seeds.
                                                                                         draws DC current from VCM.
DR16   serious   RST1 was already high in the phase 2 where Cs2 samples the last V1.     The clock generator closes the reset switches in phase 1 only.          ``clocks`` run (``r1_in_phase2_v``); channel bench against the ideal
                                                                                                                                                                 code.
DR17   serious   Without noise, one conversion keeps 1.9 LSB of quantisation error.     Comparator 2's decision on the final V2 is counted.                     ``ideal_quantisation`` at each gain (1.3 LSB). INL row open (model).
DR18   moderate  The offset figure divided by 16 cycles while 14 integrated.             Divide by the integrations that take place (12 with halves of 8).       ``offset_known``, ``offset_log``.
DR19   moderate  A separate reset and tail cycle made 130 cycles.                        Each half is a reset cycle, 62 integrations and a tail cycle.           ``ideal_norm`` (M = 3906 and 930); logic bench open.
DR20   moderate  At gain 24 V2 reached 3.95 Vr after two reset samples.                  Merged reset and Cref of 5 units at gain 24.                            Model V2 peak over a sweep, open.
DR21   moderate  The +2.5 mV/V point is clamped to 4095.                                 INL fitted on the unclamped code.                                       ``scripts/ideal_code.tcl`` prints ``code_unclamped``; INL row open.
=====  ========  ======================================================================  ======================================================================  ==========================================================================

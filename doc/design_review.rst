Design review
=============

The findings below come from the review of the architecture plan. The channel is not built yet, so no finding is covered by a test or run in CI, except where the last column says so.

=====  ========  ================================================================  =============================================================  ==============================================
ID     Severity  Failing case                                                      Fix                                                            Test or run
=====  ========  ================================================================  =============================================================  ==============================================
DR1    serious   Last V1 of each half lost at the reversal reset                    Integrator 2 takes it in the first cycle of the next half      tests/cases/ideal_code.tcl (ideal_v2_bound); INL row open
DR2    serious   Channel row at halves of 32 over budget against a fixed code       Row compared with the ideal code of the same sequence          scripts/ideal_code.tcl and its tests; channel bench open
DR3    serious   Gain 24 overloads the first stage                                  References at Vexc x 4/53, K scaled by gain                    tests/cases/ideal_code.tcl (full scale at each gain); gain bench open
DR4    serious   Unity-feedback offset storage unstable or noisy                    CDS with holding capacitor                                     amp_ota_ac, both phases, 80.3 deg at ss_cold
DR5    serious   Level shifter fails at ss, 3.6 V, -40 C                            Size at that crossing                                          open, shifters not built
DR6    serious   OTA locked at ground after wake-up                                 Every OTA node held at VCM during settling                     open, wake-up run not built
DR7    moderate  Bias on rhigh too strong at ff_hot                                 Bias resistor in rppd                                          bias_start at every corner (1.47 to 1.68 us)
DR8    moderate  VCM divider leaks in power-down                                    PD switches in the divider                                     powerdown (2.0 nA at ff_hot, bias_gen alone)
DR9    moderate  CI time over 30 minutes                                            CPU time a cycle recorded                                      open, channel run not built
DR10   moderate  130 cycles instead of 128                                          128 cycles, reset in the first of each half                    scripts/ideal_code.tcl; logic bench open
DR11   serious   Offset figure loses the first half                                 Sum of V1 before the reset and at the end                      tests/cases/offset_figure.tcl; offset bench open
DR12   moderate  Agreement row is 1.3 steps of D                                    Model carries comparator and integrator offsets                open, model not built
=====  ========  ================================================================  =============================================================  ==============================================

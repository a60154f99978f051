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

amp_ota
-------

- The first operating point of the ac bench had every node at 0 V with the tail off. The unity DC feedback of the fixture also allows an all-ground state. The bench sets nodesets of 1.5 V on the outputs, inputs and summing nodes.
- The CMFB control node settled at 1.0 V and the outputs collapsed. A 1e15 Ohm fixture resistor was weaker than the solver's minimum conductance. The fixture uses 1e10 Ohm, which puts its corner at about 27 Hz.
- The OTA GBW was 0.70 MHz against 1.5 MHz. The 8/2 um input pair was not deep enough in weak inversion. The pair is 20/1 um and the Miller capacitor went from 3 pF to 1.35 pF, for 1.41 MHz.

ls_up, ls_down and clk_gen
--------------------------

- At tt, RST1 was taken a cycle late in the clock generator, so I2P1 was suppressed in the wrong cycle. The flip-flop's feedback inverters were full size and could overwrite the master when the slave's input gate opened. The keepers are now 0.5/4 um with a separate output inverter.
- At ss_cold with a 200 ns maximum time step, a master and slave latch changed state together within one step while both gates were closed. A 10 ns step held them. The clock benches run with a 50 ns maximum step.
- The operating point of the clock bench failed with "timestep too small" on the cross-coupled shifters and latches. The bench ramps VDDA and VDDL from 0 V, so the start is the trivial state.
- "timestep too small" also appeared at a buffer input driven through 1 kOhm with only gate capacitance on it. Each buffer input in the benches carries 10 fF of wire load.
- In an early crossing bench, the REV buffer's input net was named like the REVI output and shorted to it. Buffer inputs are now named in_NAME.

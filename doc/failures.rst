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

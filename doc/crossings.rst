Crossing runs
=============

The sign-off corners pair slow devices with the low battery and the cold, and fast devices with the high battery and the heat. A block can still fail where those ranges cross. A level shifter sized at ss_cold, for example, can fail to flip at ss and 3.6 V, where its PMOS pull-ups see the whole battery while its NMOS pull-downs are still driven from 1.08 V (DR5). The crossing runs cover those cases outside CI. Each block's shortest testbench runs once at each of the four cases below. The drawn first integrator (int_ota, int1_cap, int1_sw) runs as extracted from its layout, every other cell from its schematic with estimated wire loads.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Devices
     - VDDA
     - Temperature
     - VDDL
     - Resistors and capacitors
     - Arguments
   * - ss_cold at 3.6 V
     - ss
     - 3.6 V
     - -40 C
     - 1.08 V
     - wcs
     - ``--corner ss_cold --at vdd=3.6``
   * - ff_hot at 2.1 V
     - ff
     - 2.1 V
     - 125 C
     - 1.32 V
     - bcs
     - ``--corner ff_hot --at vdd=2.1``
   * - ss_bcs
     - ss
     - 3.0 V
     - 27 C
     - 1.2 V
     - bcs
     - ``--corner ss_bcs``
   * - ff_wcs
     - ff
     - 3.0 V
     - 27 C
     - 1.2 V
     - wcs
     - ``--corner ff_wcs``

The first two cases are the sign-off corners with the battery moved to the other end of its range. The last two set the passives against the transistors at the typical supply and temperature, and they are defined in ``benches/crossings.toml``. That file includes ``signoff/todzero.toml``, so every bench and row of sign-off applies, and adds the two corners and four rows of its own. CI runs the configurations in ``signoff/`` and never this one. The HBT corner of each follows its devices, although no block of the channel uses an HBT.

Running
-------

Run every case with::

    make crossings

The target runs ``signoff sim benches/crossings.toml BENCH --corner CORNER`` (with ``--at`` for the first two cases) for ``bias_start``, ``amp_ota_ac``, ``int_ota_ac``, ``comp_force``, ``clocks_cross`` and ``clocks``, one run at a time on one core. It takes about 9 CPU minutes. Each run leaves its summary, its CPU time and its ngspice log in ``build/crossings/BENCH.CORNER.log``. The target fails if a run stops or misses a row, and lists those runs at the end.

Every figure that a row of ``signoff/todzero.toml`` judges is held to that row's limit, even where the row names fewer corners (``int_ota_gain``). ``benches/crossings.toml`` adds rows for the figures that sign-off judges nowhere else: ``flips`` and the phase timing of ``clocks_cross`` (50 ns of non-overlap, 30 ns from each phase to its delayed copy), and ``forced_ok`` of ``comp_force``. CPU seconds are user and system time of the whole ``signoff sim`` command. On the shared machine they vary by up to a factor of two between runs of the same testbench.

Results
-------

The last ``make crossings`` run was made on commit 1983a27, with the drawn first integrator and the comparator's added wire loads, while CI ran beside it (9.4 minutes, 8.3 CPU minutes). Every run met its rows. The ``int_ota_ac`` and ``comp_force`` rows below come from it. The other rows come from the run before, on the schematic integrator, and the last run repeated their figures exactly.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40 6 6 26

   * - Bench
     - Case
     - Figures
     - Result
     - CPU s
     - Command
   * - ``bias_start``
     - ss_cold at 3.6 V
     - ``t_start_us`` = 1.49 us
     - pass
     - 10.4
     - ``signoff sim benches/crossings.toml bias_start --corner ss_cold --at vdd=3.6``
   * - ``bias_start``
     - ff_hot at 2.1 V
     - ``t_start_us`` = 1.56 us
     - pass
     - 8.1
     - ``signoff sim benches/crossings.toml bias_start --corner ff_hot --at vdd=2.1``
   * - ``bias_start``
     - ss_bcs
     - ``t_start_us`` = 1.42 us
     - pass
     - 8.9
     - ``signoff sim benches/crossings.toml bias_start --corner ss_bcs``
   * - ``bias_start``
     - ff_wcs
     - ``t_start_us`` = 1.61 us
     - pass
     - 6.7
     - ``signoff sim benches/crossings.toml bias_start --corner ff_wcs``
   * - ``amp_ota_ac``
     - ss_cold at 3.6 V
     - ``pm_deg`` = 79.2 deg
     - pass
     - 4.4
     - ``signoff sim benches/crossings.toml amp_ota_ac --corner ss_cold --at vdd=3.6``
   * - ``amp_ota_ac``
     - ff_hot at 2.1 V
     - ``pm_deg`` = 82.2 deg
     - pass
     - 1.6
     - ``signoff sim benches/crossings.toml amp_ota_ac --corner ff_hot --at vdd=2.1``
   * - ``amp_ota_ac``
     - ss_bcs
     - ``pm_deg`` = 79.9 deg
     - pass
     - 1.5
     - ``signoff sim benches/crossings.toml amp_ota_ac --corner ss_bcs``
   * - ``amp_ota_ac``
     - ff_wcs
     - ``pm_deg`` = 80.4 deg
     - pass
     - 1.7
     - ``signoff sim benches/crossings.toml amp_ota_ac --corner ff_wcs``
   * - ``int_ota_ac``
     - ss_cold at 3.6 V
     - ``dc_gain_db`` = 84.6 dB, ``pm_deg`` = 93.0 deg
     - pass
     - 13.6
     - ``signoff sim benches/crossings.toml int_ota_ac --corner ss_cold --at vdd=3.6``
   * - ``int_ota_ac``
     - ff_hot at 2.1 V
     - ``dc_gain_db`` = 77.8 dB, ``pm_deg`` = 100.8 deg
     - pass
     - 4.8
     - ``signoff sim benches/crossings.toml int_ota_ac --corner ff_hot --at vdd=2.1``
   * - ``int_ota_ac``
     - ss_bcs
     - ``dc_gain_db`` = 82.3 dB, ``pm_deg`` = 95.9 deg
     - pass
     - 9.2
     - ``signoff sim benches/crossings.toml int_ota_ac --corner ss_bcs``
   * - ``int_ota_ac``
     - ff_wcs
     - ``dc_gain_db`` = 81.5 dB, ``pm_deg`` = 93.7 deg
     - pass
     - 11.6
     - ``signoff sim benches/crossings.toml int_ota_ac --corner ff_wcs``
   * - ``comp_force``
     - ss_cold at 3.6 V
     - ``forced_ok`` = 1, ``t_force_ns`` = 7.9 ns
     - pass
     - 22.8
     - ``signoff sim benches/crossings.toml comp_force --corner ss_cold --at vdd=3.6``
   * - ``comp_force``
     - ff_hot at 2.1 V
     - ``forced_ok`` = 1, ``t_force_ns`` = 9.1 ns
     - pass
     - 25.4
     - ``signoff sim benches/crossings.toml comp_force --corner ff_hot --at vdd=2.1``
   * - ``comp_force``
     - ss_bcs
     - ``forced_ok`` = 1, ``t_force_ns`` = 8.3 ns
     - pass
     - 23.0
     - ``signoff sim benches/crossings.toml comp_force --corner ss_bcs``
   * - ``comp_force``
     - ff_wcs
     - ``forced_ok`` = 1, ``t_force_ns`` = 8.0 ns
     - pass
     - 22.1
     - ``signoff sim benches/crossings.toml comp_force --corner ff_wcs``
   * - ``clocks_cross``
     - ss_cold at 3.6 V
     - ``flips`` = 1, ``worst_delay_ns`` = 12.2 ns, ``non_overlap_ns`` = 68.7 ns, ``bottom_plate_delay_ns`` = 46.3 ns
     - pass
     - 38.4
     - ``signoff sim benches/crossings.toml clocks_cross --corner ss_cold --at vdd=3.6``
   * - ``clocks_cross``
     - ff_hot at 2.1 V
     - ``flips`` = 1, ``worst_delay_ns`` = 28.3 ns, ``non_overlap_ns`` = 156.3 ns, ``bottom_plate_delay_ns`` = 113.0 ns
     - pass
     - 36.9
     - ``signoff sim benches/crossings.toml clocks_cross --corner ff_hot --at vdd=2.1``
   * - ``clocks_cross``
     - ss_bcs
     - ``flips`` = 1, ``worst_delay_ns`` = 16.7 ns, ``non_overlap_ns`` = 89.5 ns, ``bottom_plate_delay_ns`` = 61.6 ns
     - pass
     - 38.3
     - ``signoff sim benches/crossings.toml clocks_cross --corner ss_bcs``
   * - ``clocks_cross``
     - ff_wcs
     - ``flips`` = 1, ``worst_delay_ns`` = 13.8 ns, ``non_overlap_ns`` = 85.9 ns, ``bottom_plate_delay_ns`` = 62.1 ns
     - pass
     - 41.7
     - ``signoff sim benches/crossings.toml clocks_cross --corner ff_wcs``
   * - ``clocks``
     - ss_cold at 3.6 V
     - ``non_overlap_ns`` = 67.3 ns, ``bottom_plate_delay_ns`` = 46.2 ns, ``r1_in_phase2_v`` = 70 uV
     - pass
     - 67.4
     - ``signoff sim benches/crossings.toml clocks --corner ss_cold --at vdd=3.6``
   * - ``clocks``
     - ff_hot at 2.1 V
     - ``non_overlap_ns`` = 153.9 ns, ``bottom_plate_delay_ns`` = 112.7 ns, ``r1_in_phase2_v`` = 31 uV
     - pass
     - 52.6
     - ``signoff sim benches/crossings.toml clocks --corner ff_hot --at vdd=2.1``
   * - ``clocks``
     - ss_bcs
     - ``non_overlap_ns`` = 87.5 ns, ``bottom_plate_delay_ns`` = 61.5 ns, ``r1_in_phase2_v`` = 55 uV
     - pass
     - 98.5
     - ``signoff sim benches/crossings.toml clocks --corner ss_bcs``
   * - ``clocks``
     - ff_wcs
     - ``non_overlap_ns`` = 84.8 ns, ``bottom_plate_delay_ns`` = 61.9 ns, ``r1_in_phase2_v`` = 46 uV
     - pass
     - 66.9
     - ``signoff sim benches/crossings.toml clocks --corner ff_wcs``

Every block works and meets its rows at all four cases, so no crossing case was added as a row of ``signoff/todzero.toml``. The clock generator has the least margin at ss_cold and 3.6 V, the case of DR5, with 67.3 ns of non-overlap and 46.2 ns from each phase to its delayed copy. At ff_hot and 3.6 V the ``clocks`` testbench gives 81.8 ns and 56.0 ns (``signoff sim signoff/todzero.toml clocks --corner ff_hot``). Every shifter flips at ss_cold and 3.6 V, with a worst delay of 12.2 ns.

The clock timing is also judged in sign-off, by three rows on the ``clocks`` testbench at tt, ss_cold and ff_hot: ``clock_non_overlap`` (at least 50 ns), ``clock_bottom_plate_delay`` (at least 30 ns) and ``reset_phase1_only`` (R1 at most 10 mV in the phase 2 before a reset cycle, DR16). The planted fault ``rst1_ungated`` (``tests/faults/rst1_ungated.patch``) drives the reset gate from the RST1 shifter directly, and ``reset_phase1_only`` then reads R1 at VDDA.

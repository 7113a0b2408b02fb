.. ----------------------------------------------------------------------
.. crossings.rst  results at the crossings of the specification's ranges
.. ----------------------------------------------------------------------

============================
saulock results at crossings
============================

The sign-off corners pair slow devices with high resistors and
capacitors at 0 C and 1.62 V, and fast devices with low ones at 70 C and
1.98 V. The specification's ranges also allow the crossings below, which
``make crossings`` runs with ``signoff sim`` through
``tests/crossings/saulock_crossings.toml``. They are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 70 C
     - high

1. Blocks
=========

The table gives each block testbench's figures at the three crossings,
from the ``make crossings`` run of commit be33867 on the schematic. Every
row of the specification and of the project is met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ff_hot_high_rc
   * - Reference settling after en (ns)
     - at most 300
     - 55.2
     - 38.9
     - 44.5
   * - Reference current (uA)
     - reported
     - 22.7
     - 25.4
     - 19.1
   * - Peak loop gain of the reference (dB)
     - at most -3
     - -7.7
     - -7.9
     - -8.4
   * - Phase margin, carrier / oscillator slicer (deg)
     - at least 45
     - 80.3 / 77.6
     - 90.6 / 88.5
     - 93.8 / 91.9
   * - Prescaler count error
     - 0
     - 0
     - 0
     - 0
   * - Free-running frequency, code 0 / code 31 (MHz)
     - reported
     - 1091 / 862
     - 1092 / 861
     - 975 / 754
   * - Tank swing per side, code 0 (mV)
     - 120 to 450
     - 404 / 399
     - 377 / 371
     - 222 / 220
   * - Tank swing per side, code 31 (mV)
     - 120 to 450
     - 285 / 283
     - 293 / 291
     - 160 / 159
   * - Clock duty, code 0 / code 31 (%)
     - 45 to 55
     - 49.8 / 50.6
     - 50.7 / 50.5
     - 50.4 / 50.7
   * - Peak gate-source voltage of the cross pair (V)
     - at most 2.0
     - 1.12
     - 0.99
     - 1.08

At ff_hot_high_rc the bank spans 754 to 975 MHz, so 928 MHz falls near
code 5 of 31 on the schematic. The extracted tank's wiring will move
every code down, and this crossing is where the top of the band comes
closest to the bank's fast end.

2. Whole circuit at the slow, cold crossing
===========================================

The wake-up testbench ran at ss_cold_low_rc at both band edges, with the
150 mV carrier of the rows and the 100 mV carrier of the stretch row
(``make crossings`` run of commit be33867, schematic).

.. list-table::
   :header-rows: 1

   * - Carrier
     - Wake-up (ns)
     - Locked error (%)
     - Slips
     - Duty (%)
     - Active current (mA)
     - Energy to lock (nJ)
   * - 902 MHz, 150 mV
     - 1010
     - 8.1e-5
     - 0
     - 49.9
     - 2.11
     - 2.18
   * - 928 MHz, 150 mV
     - 1000
     - 3.7e-5
     - 0
     - 49.8
     - 2.11
     - 2.18
   * - 902 MHz, 100 mV
     - 1013
     - 9.2e-5
     - 0
     - 50.1
     - 2.10
     - 2.19
   * - 928 MHz, 100 mV
     - 1004
     - 1.0e-4
     - 0
     - 50.0
     - 2.11
     - 2.19

Every binding row is met. The first window opens 93 to 95 ns after en,
while the tank reaches 90% of its swing 34 to 35 ns after en, so the late
start of findings 4 and 5 of the plan review does not occur here. The
2 nJ stretch row stays unmet.

3. Second wake-up
=================

The ``rewake`` testbench wakes the whole circuit at tt and 915 MHz, takes
en low at 1.2 us (about 200 ns after cal_done), holds it low for 200 ns
and raises it again at 1.4 us, and judges the second wake-up from that
edge with its hold window moved by as much. The second calibration ended
at 2374 ns, 973 ns after the second en edge, and the clock locked
993 ns after it, with no slip, a locked error of 8.2e-6%, a duty of
49.9% and 1.93 mA while locked (``make crossings`` run of commit
be33867, schematic). The tank reached 90% of its swing 22 ns after the
second en edge, against 10 ns after a cold one, and the first window
opened 95 ns after it.

The tank figure was read again from that run's waveforms after the
wake-up script was changed to look for the tank's swing only after the
last en edge; the run itself printed a negative time, taken from the
first wake-up.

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

The runs below were made before commit edf5b98, which moved the logic's
check windows from code 16 to code 0 and added the restart of a search
that counts the tank against itself (design notes 3.6). With a carrier
present from en the steps keep their order and their windows, and the
wake-up at tt and 928 MHz moved from 978.1 to 984.5 ns with the same
code (design notes 5.14). The crossings were not run again after that
change, so the whole-circuit figures below are those of the earlier
logic.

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
from the ``make crossings`` run of commit 71d89c7 (made in the clone of
its clean-clone CI run, after CI ended). The startup, stability and
prescaler testbenches hold no core and are schematic, and their figures
are those of the run of commit be33867 to every printed digit. The core
testbench simulates the extracted core. Every row of the specification
and of the project is met.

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
   * - Free-running frequency, code 0 / code 31 (MHz), extracted
     - reported
     - 1075.6 / 872.7
     - 1076.9 / 872.3
     - 979.7 / 770.8
   * - Tank swing per side, code 0 (mV), extracted
     - 120 to 450
     - 417 / 413
     - 412 / 407
     - 249 / 247
   * - Tank swing per side, code 31 (mV), extracted
     - 120 to 450
     - 285 / 283
     - 302 / 300
     - 170 / 169
   * - Clock duty, code 0 / code 31 (%), extracted
     - 45 to 55
     - 49.0 / 49.9
     - 51.2 / 51.0
     - 50.8 / 50.7
   * - Peak gate-source voltage of the cross pair (V), extracted
     - at most 2.0
     - 1.15
     - 1.01
     - 1.10

The calibration testbench ran at both band edges at each crossing, on
the extracted core (same run):

.. list-table::
   :header-rows: 1

   * - Carrier
     - Limit
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ff_hot_high_rc
   * - 902 MHz: code, error at the code (%)
     - code at most 28, error within 2.5
     - 25, -0.24
     - 25, -0.30
     - 9, -0.54
   * - 928 MHz: code, error at the code (%)
     - code at least 3, error within 2.5
     - 20, +0.02
     - 21, -0.57
     - 5, +0.50

The codes for 902 and 928 MHz stay at least 3 codes inside the bank's
ends at every crossing: the nearest are code 25 for 902 MHz at the fast
crossings (6 codes from code 31) and code 5 for 928 MHz at ff with high
resistors and capacitors (5 codes from code 0). Before the fixed plates
were recentred for the extracted tank, 928 MHz sat near code 5 at that
crossing on the schematic, and the extracted tank would have moved
every code down by about 9% in frequency (design notes 4.6).

2. Whole circuit at the slow, cold crossing
===========================================

The wake-up testbench ran at ss_cold_low_rc at both band edges, with the
150 mV carrier of the rows and the 100 mV carrier of the stretch row,
on the extracted core (``make crossings`` run of commit 71d89c7).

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
     - 1044
     - 6.8e-6
     - 0
     - 49.2
     - 2.14
     - 2.35
   * - 928 MHz, 150 mV
     - 1017
     - 4.1e-5
     - 0
     - 49.2
     - 2.15
     - 2.30
   * - 902 MHz, 100 mV
     - 1052
     - 2.3e-5
     - 0
     - 49.5
     - 2.14
     - 2.37
   * - 928 MHz, 100 mV
     - 1029
     - 2.8e-6
     - 0
     - 49.4
     - 2.14
     - 2.34

Every binding row is met. The first window opens 93 to 95 ns after en,
while the tank reaches 90% of its swing 36 to 37 ns after en, so the late
start of findings 4 and 5 of the plan review does not occur here. The
2 nJ stretch row stays unmet. On the schematic (run of commit be33867)
the same cases locked in 1000 to 1013 ns.

3. Second wake-up
=================

The ``rewake`` testbench wakes the whole circuit at tt and 915 MHz, takes
en low at 1.2 us (about 200 ns after cal_done), holds it low for 200 ns
and raises it again at 1.4 us, and judges the second wake-up from that
edge with its hold window moved by as much. On the extracted core the
second calibration ended at 2374 ns, 974 ns after the second en edge,
and the clock locked 994 ns after it, with no slip, a locked error of
7.9e-6%, a duty of 50.2% and 1.99 mA while locked (``make crossings`` run
of commit 71d89c7). The tank reached 90% of its swing 23 ns after the
second en edge, and the first window opened 95 ns after it. On the
schematic (run of commit be33867) it locked 993 ns after the second edge.

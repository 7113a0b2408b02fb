.. ----------------------------------------------------------------------
.. power_up.rst  start from any order of supply and en
.. ----------------------------------------------------------------------

========================================
saulock from any order of supply and en
========================================

A tag's wake-up receiver may hold en high while the cell is connected,
or the supply may come up after en. saulock starts the same way in
every order. A power-on reset (saulock_por) holds por_n low until the
supply passes a detector's threshold and then for a short hold time.
Every analog block is enabled by en_on = en AND por_n, so the reference,
the oscillator, the slicers and the prescalers see an enable edge when
the reset ends, whatever en did before. por_n also clears the logic,
together with en low, so its registers hold their reset values from
the moment the supply can carry them. The reference's start-up kick is
recharged whenever its loop sits at zero current, so the reference
starts from any zero-current state while en_on is high, not only from
an edge. The design and its failures are in the design notes (sections
1.6 and 1.7) and the design review (fourth review, finding 1).

1. Reset and reference
======================

The supply testbench ramps the supply of the reference, the reset and
the and2 gate from 0 V, with en fed from the supply itself through the
kit buffer, in 10 ns on one copy and in 10 us on another. The table
gives the supply at which the reset ends on the slow ramp, the time
from the supply reaching 1.60 V (1% below 1.62 V, so that the ss
corner's own end value counts) to the end of the reset on the fast
ramp, and the time from that moment to the reference's last sample
outside 5% of its final value (schematic, supply testbench of the
clean-clone CI run of commit 11d6081). A reference already inside 5% at that
moment reads 0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reset ends, 10 us ramp
     - 1.29 V
     - 1.38 V
     - 1.17 V
   * - Reset ends after the supply reaches 1.60 V, 10 ns ramp
     - 46.7 ns
     - 117.7 ns
     - 27.5 ns
   * - Reference within 5%, 10 ns ramp (limit 300 ns)
     - 99.3 ns
     - 188.9 ns
     - 66.5 ns
   * - Reference within 5%, 10 us ramp (limit 300 ns)
     - 0 ns
     - 0 ns
     - 0 ns

Before the reset and the new start-up, the reference alone with en fed
from the supply ended at 24 to 125 pA at tt and ss for ramps of 10 ns
to 10 us (design notes 1.6).

2. Whole circuit
================

The powerup testbench ramps the whole circuit's supply from 0 V in
10 ns with en tied high through the kit buffer and a 150 mV carrier at
915 MHz present from the start. It is judged as a wake-up from en,
with the moment the supply reaches 1.62 V in place of en's edge. The
rows are set at ss, where the reference starts slowest, and
``make powerup`` runs tt and ff. The table gives the figures
(extracted core; ss from the clean-clone CI run of commit 11d6081, tt
and ff from make powerup at commit c285936, whose circuits and
testbenches are those of 11d6081).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Wake-up, supply at 1.62 V to lock (limit 1500 ns)
     - 1045 ns
     - 1127 ns
     - 1023 ns
   * - Locked period error (limit 0.1%)
     - 2.6e-5 %
     - 3.1e-5 %
     - 6.0e-5 %
   * - Slips in the hold window
     - 0
     - 0
     - 0
   * - First window after the supply reaches 1.62 V
     - 147 ns
     - 219 ns
     - 125 ns
   * - Code
     - 13
     - 7
     - 23

Against a wake-up from en with the supply steady, the first window
opens some 50 ns later at tt (96 ns after en), which is the reset's
hold time, and the search then runs as usual. The same circuit with
the start-up and the reset of commit 3d04cea never raised cal_done in
1.8 us at tt.

3. Other orders
===============

One-off runs of the reference, the reset and the gate at tt, ss and ff
(schematic) gave the results below. None of them is a row.

- en rising 1 us after a 10 ns ramp: the reference passed 10 uA 13, 22
  and 9 ns after en and ended at its final value.
- en high, low and high again while the supply ramps in 1 us: the
  reference ended at its final value.
- The supply dipping to 0.5 V for 2 us: the reset does not assert
  again, and the reference recovers through its start-up.
- The supply dropping to 0 V for 2 us: the reset asserts only partly at
  ss (por_n at 0.44 V) and ends some 11 ns after the supply returns,
  without its full hold time, for a cause not yet traced. The reference
  recovers at every corner. The reset is a power-on reset, not a
  brown-out detector.

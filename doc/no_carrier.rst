.. ----------------------------------------------------------------------
.. no_carrier.rst  operation without a carrier, a late one and a lost one
.. ----------------------------------------------------------------------

=========================================================
saulock without a carrier, with a late one and a lost one
=========================================================

No row of the specification has a wake-up without a carrier, yet a tag
wakes up before the reader transmits, far from it, or while it
modulates. This page gives what the circuit does when the carrier is
missing, starts part way through the search, or stops. The failures
that led here and their fixes are in the design notes (sections 2.7,
3.6, 3.10 and 3.11) and the design review (third review, findings 1 to
3, and fourth review, findings 2, 3, 7 and 8).

1. The rules
============

The carrier slicer has a threshold of 28 to 55 mV peak over the corners
(34 mV at tt), while the tank's own signal, which the injection pair
couples onto rf_in, stays below 13.5 mV peak. With no carrier the
logic's clock therefore never starts, the logic stays in reset with
injection off and cal_done low, and the oscillator, reference and
slicers run for as long as en is high.

A carrier lost part way through the search stops the logic's clock
where it is. A window that it leaves open runs on while the oscillator's
count saturates, and a count of 64 or more in a check window, or of 192
or more in a long one, is above that of any code at any corner. The
logic counts such a window again when the carrier returns and decides
nothing on it.

cal_done rises only after a lock window. Once the last bit is set, the
logic turns injection on and counts one more window of 128 carrier
cycles, in which it also samples the tank's phase at each of its clock
edges. The window passes when it counts 127 to 129 tank cycles and the
phase held still. Otherwise the logic starts again from the check
windows with injection off.

The carrier test of the first step (the check windows at code 0 against
a first step at code 16) is kept. With the leak below the slicer's
threshold it no longer meets the tank's own signal, and it still guards
a carrier that arrives between the check windows and the first step.

2. On transistors
=================

Three whole-circuit testbenches cover these cases, each with rows of the
project's own at tt, ss and ff (extracted core). The nocarrier
testbench runs for 1.6 us with the carrier source at 0 V behind its
300 ohm. The lostcarrier testbench runs a 915 MHz carrier from time zero
and stops it at its first zero crossing after 580 ns, 560 ns after en,
inside the window of the search's third step, and runs to 1.62 us. In
both, cal_done and inj_en must stay below half the supply for the whole
run. The wakeup testbench at ss with a 12 mV carrier reports 1 when
cal_done is high at the end while the hold window has a slip or an
error above 0.1%. The figures below are from the clean-clone CI run
of commit 1fd21e5 (extracted core).

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - No carrier: cal_done, inj_en
     - low, low
     - low, low
     - low, low
   * - Carrier lost in the third step: cal_done, inj_en
     - low, low
     - low, low
     - low, low
   * - Carrier lost in the third step: window left open from, code
     - 509.1 ns, 12
     - 510.6 ns, 4
     - 508.9 ns, 20
   * - 12 mV carrier: cal_done, windows
     - not run
     - low, none
     - not run

In the lostcarrier runs the first two steps ran as in a wake-up with the
carrier present, and the third step's window opened and stayed open to
the end, with no further window, injection off and cal_done low. The
12 mV carrier at ss gave the logic no clock at all, so no window opened
and the tank ran at code 0. The leak at rf_in with no carrier was 14.2,
10.2 and 21.0 mV peak to peak at tt, ss and ff, and the supply current
with en high 1.33, 1.03 and 1.76 mA.

3. The logic testbench
======================

The logic testbench around the real-number model (``doc/model.rst``)
runs these cases on the model's tables of tt, ss and ff. Its slicer takes
the leak, the onset and the threshold from the model's block runs, and
adds the leak to the carrier with the phase between the tank and the
carrier, so a carrier near the threshold is squared on part of the beat
only. The cases and their expected outcomes:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Expected
   * - No carrier at the three tables, and a carrier of half the leak
     - No window, cal_done and inj_en low for 6 us
   * - Carrier arriving every 20 ns from 20 to 1300 ns, 902 and 928 MHz,
       three tables (390 wake-ups)
     - Each ends locked within one code of the code that the same
       carrier gives from en
   * - Carrier lost every 20 ns from 20 to 1300 ns and back 500 ns
       later, 902 and 928 MHz, three tables (390 wake-ups)
     - cal_done never rises while the carrier is away, and each ends
       locked within one code of the code from en
   * - Carrier lost at 100 ns and at 600 ns, not back
     - cal_done and inj_en low
   * - A 30 ns gap in the first step's window
     - cal_done only with the tank locked
   * - Carriers from one leak below the slicer's threshold to one above,
       21 levels at each table
     - cal_done only with the tank locked
   * - Tanks 2.5 slips a lock window off the carrier, slow and fast
     - No cal_done
   * - A tank slow by one slip in 256 cycles
     - cal_done rises with the tank slipping, a stated limitation

Every case passes on the RTL and on the synthesised netlist
(``make test`` in the clean-clone CI run of commit 1fd21e5). A gap shorter than about 70 ns inside
a long window lifts its count by less than the 192 that marks a lost
carrier, so it can move that step's bit. The lock window then decides,
and the wake-up ends either locked on a code that may be off by more
than one, or in a new search.

4. A late carrier on transistors
================================

``make latecarrier`` runs the wakeup command of signoff/saulock.toml
once at tt, with a 928 MHz carrier of 150 mV that starts 400 ns after
time zero, 380 ns after en, inside the second step of a search that
would have run from en. With the leak below the slicer's threshold the
logic's clock starts with the carrier, so the search runs from the
carrier's start as it would from en. At commit a638f20 the first check
window opened at 489.3 ns, 89 ns after the carrier's start, and the
windows below followed (extracted, make latecarrier).

.. list-table::
   :header-rows: 1

   * - Window
     - Code
     - Slicer edges
   * - 489.3 to 523.8 ns, check
     - 0
     - 36
   * - 549.6 to 687.6 ns
     - 16
     - 125
   * - 713.4 to 851.4 ns
     - 8
     - 131
   * - 877.2 to 1015.2 ns
     - 12
     - 127
   * - 1041.0 to 1179.0 ns
     - 10
     - 129
   * - 1204.8 to 1342.8 ns
     - 11
     - 128
   * - 1403.1 to 1541.1 ns, lock window
     - 11
     - 128

The search ended on code 11, within one of code 12, which the same
carrier gets from en at tt (wakeup testbench). The clock locked 985.5 ns
after the carrier's start and cal_done rose 1154.0 ns after it, with a
locked period error of 3.0e-5% and no slip in the hold window. The
tank runs 0.19% above the carrier at that code with injection off.

5. What is not covered
======================

- No time-out ends a wake-up with no carrier. The host must take en low
  when no reader answers, and the circuit draws the current of section
  7 of the datasheet until then.
- A carrier that returns after a gap of less than about 70 ns inside a
  window can leave the code off by more than one, as above.
- The late carrier was run on transistors at tt and one arrival time
  only, and the lost carrier at one stop time.

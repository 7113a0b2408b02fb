.. ----------------------------------------------------------------------
.. no_carrier.rst  operation without a carrier and with a late one
.. ----------------------------------------------------------------------

=============================================
saulock without a carrier and with a late one
=============================================

No row of the specification has a wake-up without a carrier, yet a tag
wakes up before the reader transmits, or far from it. This page gives
what the circuit does then, and when the carrier starts part way through
the search. The cause of the failure that led here and the fix are in
the design notes (section 3.6) and the design review (third review,
findings 1 to 3).

1. The rule
===========

The carrier slicer also squares the tank's own signal, which the
injection pair couples onto rf_in while its tail is off, so with no
carrier the logic still runs, on a quarter of the tank's frequency. The
logic tells that case by its frequency: the short check windows run at
code 0 and the first step at code 16, and the tank counted against
itself reads four times the last check count there, give or take a few,
while a carrier reads at least 14 less. A first step that comes within
10 of four times the check count starts the search again from the check
windows, with injection off, the carrier slicer on and cal_done low.
With no carrier the search therefore repeats for as long as en is high,
every 223 ns at tt (one pair of a check window and a first step), and
neither cal_done nor injection ever rises.

2. No carrier on transistors
============================

The nocarrier testbench runs the whole circuit for 1.3 us with the
carrier source at 0 V behind its 300 ohm and en rising at 20 ns. Its
rows are the project's own: cal_done and inj_en must stay below half
the supply for the whole run (limit 0 crossings each), and the leak at
rf_in and the supply current while the search repeats are printed as
stretch rows. The figures below are from the clean-clone CI run of
commit c1abff5 (``signoff run signoff/saulock.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - cal_done, highest
     - inj_en, highest
     - Leak at rf_in, peak to peak, 200 ns to 1.3 us
     - Supply current, 300 ns to 1.3 us
   * - tt, 1.8 V, 27 C
     - 4.7 nV
     - 0.40 mV
     - 14.7 mV
     - 1.49 mA
   * - ss, 1.62 V, 0 C
     - 3.3 nV
     - 0.31 mV
     - 10.2 mV
     - 1.03 mA
   * - ff, 1.98 V, 70 C
     - 35.9 nV
     - 0.48 mV
     - 21.7 mV
     - 1.99 mA

Both rows hold at the three corners: neither output comes near half
the supply. The supply current is that of the tank, the reference, the
slicers and the prescalers while the search repeats (1.49 mA at tt,
against 1.99 mA for a locked clock in the wake-up runs). A tag that
wakes with no reader in range draws it for as long as en stays high,
since the logic has no time-out; at ss the logic stays in reset and the
current is lower.

At ss the slicer does not square the 10 mV of leak, so the logic's
clock never starts and the logic stays in reset with cal_done low; the
rule above is then not exercised on transistors, but the Icarus test
below runs it with the ss tank.

3. The logic's Icarus test
==========================

The table below was made with the logic's first Icarus test, whose
slicer followed the carrier when the carrier was above a fixed leak of
10 mV and the tank otherwise, with the tank of the extracted core at tt,
ss and ff (code 0 and code 31 frequencies). That test has since become
the logic testbench around the real-number model (doc/model.rst), with
the same cases, and its slicer now takes the leak and the slicer's
threshold from the model's block runs of each corner. The cases that
this page is about, with their expected outcomes:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Expected
     - Mended logic (RTL and gates)
   * - No carrier, tanks of tt, ss and ff, 6 us
     - cal_done and inj_en stay low, at least 20 windows counted
     - pass: 54, 52 and 58 windows, cal_done 0, inj_en 0
   * - Carrier of 5 mV, below the leak
     - the same as no carrier
     - pass: 54 windows, cal_done 0
   * - Carrier arriving at 20 to 1300 ns in steps of 20 ns, 902 and
       928 MHz, tanks of tt, ss and ff (390 arrivals)
     - each ends within one code of the code that the same carrier
       gives from en
     - pass: 65 of 65 at each of the six, cal_done at most 1112 ns
       after the arrival
   * - Carrier lost at 100 ns, during the check windows
     - the search goes on, cal_done stays low
     - pass
   * - Carrier lost at 600 ns, after the first step
     - cal_done rises: the later steps count the leak against a clock
       of the tank's own and cannot tell it (a stated limitation)
     - pass (cal_done 1, code 15)

The same test run against the logic of commit 8e1d27a (its
rtl/saulock_sar.sv taken with ``git show``, compiled with the same
testbench by Icarus) fails 11 cases: the no-carrier cases at the three
tanks and the 5 mV carrier (cal_done and inj_en high, code 31), the six
arrival sweeps (16 to 29 of 65 arrivals within one code, the rest up to
26 codes off), and the carrier lost at 100 ns. The mended logic passes
all 34 cases at RTL and all 33 on the synthesised netlist (the check
of every count against the gated edges reads the logic's inner count
and runs at RTL only).

4. A late carrier on transistors
================================

``make latecarrier`` runs the wakeup command of signoff/saulock.toml
once at tt, with a 928 MHz carrier of 150 mV that starts 400 ns after
time zero, 380 ns after en. A carrier present from en would be in the
second step of its search by then. Here the search had begun on the
leak and started again at 322 ns, and the carrier arrived 2 ns before
the window of its new first step opened. Its wake-up and hold window
are judged from the carrier's start. On a fresh clone of commit fa62a5a
(whose circuits and whose wakeup command at 928 MHz are those of this
commit) the target took 15.0 minutes on one core, building included,
and gave:

.. list-table::
   :header-rows: 1

   * - Window
     - Code
     - Slicer edges
     - What the logic did
   * - 124.1 to 155.4 ns
     - 0
     - 32
     - check, on the leak
   * - 179.2 to 321.6 ns
     - 16
     - 128
     - first step, 4 times the check: start again
   * - 346.8 to 378.1 ns
     - 0
     - 32
     - check, on the leak
   * - 402.0 to 540.0 ns
     - 16
     - 124
     - first step, entered by the carrier at 400 ns; within 10 of 4 times
       the check: start again
   * - 565.8 to 600.3 ns
     - 0
     - 36
     - check, on the carrier
   * - 626.2 to 764.1 ns
     - 16
     - 125
     - first step on the carrier: bit 4 dropped
   * - 790.0 to 927.9 ns
     - 8
     - 131
     - bit 3 kept
   * - 953.7 to 1091.7 ns
     - 12
     - 127
     - bit 2 dropped
   * - 1117.5 to 1255.5 ns
     - 10
     - 129
     - bit 1 kept
   * - 1281.3 to 1419.3 ns
     - 11
     - 129
     - bit 0 kept

The final code is 11, the code that the same carrier gets from en at tt
(wakeup testbench, clean-clone CI run of commit c1abff5). The tank runs 0.1828%
above the carrier at that code with injection off, cal_done rises at
1432.2 ns, 1032 ns after the carrier's start, the wake-up from the
carrier's start to lock is 1060.9 ns (limit 1500 ns), the locked period
error 3.6e-5% with no cycle slip in the hold window, and the clock's
duty 50.2%. Every row of the wakeup testbench holds in this run except
the stretch row on energy (2.78 nJ from the carrier's start to lock,
against 2 nJ). One arrival time was run on transistors; the sweep of
arrivals is the Icarus test's.

5. What is not covered
======================

- A carrier lost after the first step leaves the later steps counting
  the leak, which the logic cannot tell from a carrier, so cal_done
  rises on a code that was partly decided on the tank's own signal. The
  Icarus test states this outcome; no transistor run has it.
- The nocarrier testbench runs to 1.3 us, four repeats of the search at
  tt. The Icarus test runs the same rule for 6 us.
- The late carrier was run on transistors at tt and one arrival time
  only.

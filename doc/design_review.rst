.. ----------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their cover
.. ----------------------------------------------------------------------

=======================
saulock plan review
=======================

1. Findings
===========

The plan was read by reviewers who had only the requirements and the plan,
and each fault below was shown with a failing case. The table gives the
fix and the test or run that covers it, and says whether that run has been
made. "Pending" means the run is listed in ``signoff/pending``. The
figures quoted come from ``signoff sim`` runs of the named testbench, on
the schematic unless the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - Two positive-edge TSPC stages chained on q1 count down, so
       4C + 2q2 + q1 read up to n + 6 and the search ended at -2.9% at tt.
     - serious
     - The prescaler counts up: stage 1 on the falling slicer edge, stage 2
       on the falling edge of q1, the counter on the falling edge of q2,
       clr sets all to 0.
     - ``prescaler`` testbench, bursts of 125 to 132 edges, worst
       difference between N and the edges, held to 0 by the project's
       own row prescaler_count. It reads 0 at tt, ss and ff. The
       ``calibration`` testbench prints each window's slicer edges beside
       the code that the logic kept, and every decision at tt agreed
       with the rule of that time, N > 128. The logic now keeps the bit
       at N >= 128 (design notes 3.5).
   * - 2
     - Lock and slips were measured from the lock instant, so a slip could
       never fail. An Adler case at 1.01 times the lock range passed.
     - serious
     - Runs last 1.8 us, slips and drift are judged in a hold window from
       1.5 us, and lock is the first edge after which the phase stays
       within 0.02 cycle of the window's mean.
     - ``tests/measure/test_lockmeas.tcl`` on generated edge lists: clean
       lock, one slip after 1.5 us, the 1.01 Adler case from eight
       starting phases. Run by ``make test``.
   * - 3
     - A 140 mV carrier only just switched an injection pair at 100 mV
       overdrive, which gave 2.1 to 2.9% of lock range.
     - serious
     - Injection tail at 0.7 times the oscillator tail, low overdrive, lock
       range measured at the codes for 902, 915 and 928 MHz.
     - ``lockrange`` at every corner with the disabled carrier slicer on
       rf_in: 5.25% or more on each side at tt, ss and ff. At the code for
       915 MHz the ``lockedge`` testbench steps the carrier outward by
       0.25% until the core slips: at tt on the extracted core it held
       7.00% below and 6.25% above the centre (design notes 5.11). ``wakeup``
       printed the carrier at the injection gate while the core was a
       schematic (inj_gate_mv, about 135 mV at tt and 915 MHz). With the
       core extracted, that gate is an inner net two levels down, which
       sign-off does not map onto the extracted netlist, so the figure is
       no longer printed.
   * - 4
     - The tank swing was half the plan's figure, and the reference's
       spread moved it from 71 to 560 mV per side.
     - serious
     - 20 nH across the tank with a 0.8 mA tail, and a reference that runs
       near weak inversion, so its current goes as T/R.
     - ``core`` testbench printing the swing per side and the duty at
       codes 0 and 31, with runs at the crossings (design notes).
   * - 5
     - The MSB window opened before the oscillator had built up at the
       slow crossing, so the search ended at +4.7%.
     - serious
     - The first step repeats while its count is below 96, and short
       oscillator checks run before it (case 1 of the second review).
     - ``wakeup`` prints first_window_ns beside tank_90pct_ns: the tank
       reaches 90% of its swing 8 to 15 ns after en and the first window
       opens 93 to 98 ns after en, at tt, ss and ff. At the slow, cold
       crossing with low resistors and capacitors, on the extracted core,
       the tank reaches 90% 36 to 37 ns after en and the first window
       opens 93 to 95 ns after en (doc/crossings.rst).
   * - 6
     - The carrier slicer's single enable either drew 0.25 mA asleep or
       deadlocked the wake-up, and the prescalers floated when stopped.
     - serious
     - Carrier slicer enabled by en AND rf_en in a kit cell, rf_en resets
       to 1, every gated block clamps its nodes when off.
     - ``sleep`` enters sleep from a running state (en high for 300 ns,
       then low for 400 ns) at 70 C at every corner, and reads the charge
       drawn from vdd over whole carrier periods (design notes 5.5). The
       second wake-up, with en low for 200 ns after the first
       calibration, is the ``rewake`` testbench of ``make crossings``,
       recorded in doc/crossings.rst.
   * - 7
     - The flow defined the two logic clocks as related, so every crossing
       showed negative setup slack.
     - moderate
     - Asynchronous clock groups with bounded crossings.
     - The flow testbench, not built yet (pending).
   * - 8
     - CI overran 30 minutes because faults on whole-circuit rows rerun
       at every corner.
     - serious
     - Faults aim at block testbenches, and the run counts follow the
       first timed whole-circuit run.
     - The first whole-circuit run was timed (design notes). CI makes a
       timed ``signoff run`` on a clean clone and prints each
       testbench's minutes (``scripts/bench_minutes.tcl``). The circuit
       fault (the start-up kick gated by sleep) reruns only the startup
       testbench, and the layout fault (a bank unit on the wrong bit)
       only LVS.
   * - 9
     - The energy budget was wrong and the 2 nJ stretch goal is out of
       reach with this tank swing.
     - moderate
     - Energy recomputed at about 4.6 nJ; the stretch row stays unmet.
     - ``wakeup`` prints energy_nj: 2.57 nJ at tt and 915 MHz on the
       extracted core in the clean-clone CI run of commit 71d89c7 (2.50 nJ
       on the schematic in earlier runs), lower than the review's
       4.6 nJ because the reference and tail settle in tens of
       nanoseconds. The stretch row stays unmet.

2. Second review
================

A second reading of the plan and the specification raised two cases. Both
held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - No.
     - Failing case
     - Fix
     - Test or run, and status
   * - 1
     - An oscillator that starts inside the first window at the slow
       crossing counts 115, above 96, so bit 4 is dropped and the search
       ends 5.5% high.
     - Before step 1 the logic runs windows of 8 clocks until one counts
       at least 24, at most 16 of them. The start delay is 16 clocks.
     - The logic's own Icarus test (``make test``, run by CI) starts the
       oscillator inside the first check window, after three check
       windows and inside the first step, and each case ends on the
       right code. At the slow, cold crossing with low resistors and
       capacitors the whole circuit on the extracted core calibrated to
       codes 25 and 20 for 902 and 928 MHz, within -0.24 and +0.02%, and
       locked in 1017 to 1052 ns (``make crossings`` run of commit
       71d89c7, doc/crossings.rst).
   * - 2
     - The lock range was measured without the disabled carrier slicer's
       coupling capacitor on rf_in, which lowers the carrier at the
       injection gates by about 10%.
     - The lockrange testbench carries the disabled carrier slicer on
       rf_in and feeds the core from saulock_bias.
     - ``lockrange`` at every corner (locked rows lockrange_low and
       lockrange_high).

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
       915 MHz the same testbench then steps the carrier outward by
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
     - The flow testbench (flow/saulock_sar.sdc) sets clk and the count
       clock as asynchronous groups that keep their paths, bounds the
       count to its read by 8 ns and clr to the counter by one clk
       period with set_max_delay -ignore_clock_latency (OpenSTA's form
       of -datapath_only), and checks no hold across them. Its rows
       flow_violations, flow_setup and flow_hold run in CI and were met
       in the clean-clone CI run of commit aba2cc4 (0 violations, 0.070 ns setup slack at the slow
       view, 0.071 ns hold slack at the fast view). The logic
       testbench's case of a window that closes within 100 ps of a q2
       edge runs in CI (logic_bench, met in the clean-clone CI run of
       commit aa25892): the count read equals the tank
       edges counted in the window on the RTL, and the case also runs on
       the synthesised netlist in ``make test``.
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
       only LVS. The fault that moves the model (the injection mirror
       drawn onto iref_osc) runs ``make modelfault``, which rebuilds the
       lock term alone from one lock-range run at tt and runs the
       53-channel sweep: on copies of the working tree it passed clean in
       4.3 minutes and failed 52 channels patched in 2.7 minutes, with
       seven other runs on the machine. The logic fault reruns only the
       logic testbench (about 20 s). In the clean-clone CI run of commit
       aa25892 the fault stage took 8 minutes and caught all three faults
       of signoff/saulock.toml, and the whole run took 60 minutes. The
       clean-clone CI run of commit aba2cc4, alone on the machine, took
       54 minutes with the flow added, its fault stage 484 s (design
       notes 5.10).
   * - 9
     - The energy budget was wrong and the 2 nJ stretch goal is out of
       reach with this tank swing.
     - moderate
     - Energy recomputed at about 4.6 nJ; the stretch row stays unmet.
     - ``wakeup`` prints energy_nj: 2.60 nJ at tt and 915 MHz on the
       extracted core in the clean-clone CI run of commit c1abff5 (2.57 nJ
       in that of commit 71d89c7, before the check windows moved to code
       0, and 2.50 nJ on the schematic in earlier runs), lower than the review's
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

3. Third review
===============

A whole-circuit run with the carrier source at 0 V found the first case
below, which no testbench of the specification could see, because each
of them has a carrier. A reading of the specification, the plan and the
work still to come then raised the other four.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - With no carrier the carrier slicer squared the tank's own signal,
       coupled onto rf_in through the injection pair, and the search
       counted the tank against itself. cal_done rose at 1074 ns at tt
       with code 31 and clk_out at 818.5 MHz.
     - serious
     - The check windows run at code 0 and the first step at code 16. A
       first step that reads within 10 of four times the last check
       count starts the search again, with injection off and cal_done
       low (design notes 3.6). No analog block changed.
     - ``nocarrier`` testbench, whole circuit to 1.3 us with the carrier
       source at 0 V, with the project's rows nocarrier_cal_done and
       nocarrier_injection at tt, ss and ff: both held at the three
       corners in the clean-clone CI run of commit c1abff5
       (doc/no_carrier.rst). The logic's Icarus test holds the same for
       6 us at the three corners' tanks and with a 5 mV carrier
       (``make test``).
   * - 2
     - A carrier that arrives during the search met bits already decided
       on the tank's own signal. By the search's rule a 928 MHz carrier
       arriving at 400 ns at tt ends near code 16, about 2.8% low, and
       still locks. The logic's Icarus test with the tt tank ends there
       for arrivals from 340 to 500 ns, against code 12 from en.
     - serious
     - The same test. No bit counted on the leak survives it, and a
       first step that the carrier enters part way is kept only where
       the carrier alone drops the bit as well.
     - The logic's Icarus test sweeps the arrival from 20 to 1300 ns in
       steps of 20 ns at 902 and 928 MHz, with the tanks of tt, ss and
       ff, and each of the 390 arrivals ends within one code of the code
       from en. ``make latecarrier`` runs the whole circuit at tt with
       the 928 MHz carrier from 400 ns: code 11, as from en, +0.18% at
       that code, lock 1061 ns after the carrier's start
       (doc/no_carrier.rst).
   * - 3
     - The logic's Icarus test took its clock from the carrier alone, so
       with no carrier the logic never left reset and a no-carrier case
       passed on the logic that had calibrated itself on transistors.
     - serious
     - The test's carrier slicer follows the carrier when it is above
       the leak (10 mV) and the tank while it is not.
     - Run against the logic of commit 8e1d27a, the test fails the
       no-carrier, weak-carrier, lost-carrier and arrival cases; it
       passes on the mended logic, at RTL and as synthesised (design
       notes 3.6). The test is now the logic testbench around the
       real-number model, whose carrier slicer takes the leak and its
       threshold from the model testbench's run at code 0 of each corner
       (doc/model.rst): at ss the slicer does not square the leak and the
       logic stays in reset, as on transistors.
   * - 4
     - CI cost. Project rows start only after every locked row, so the
       lock-range edge ladder started last and set the end of CI, and
       the band-edge calibration was run twice, once in the wake-up runs
       and once in its own.
     - serious
     - The locked rows run longest first. The band-edge calibration rows
       read the wake-up runs, whose command also runs the core at the
       calibrated and the middle code. The edge ladder is part of the
       lockrange command and shares its code and centre runs.
     - The clean-clone CI run of commit c1abff5 took 32 minutes on 8
       cores with 247.7 minutes of testbench runs, against 48 minutes
       for the same runs before every run used the KLU solver (design
       notes 5.10 and 5.15). The model testbench's runs start first,
       since its rows come first in the locked limits (design notes 5.10
       gives its minutes).
   * - 5
     - A circuit fault planted in the bank's schematic cannot move the
       model, because the model's block runs simulate the extracted
       core and a patched schematic fails the extraction's match.
     - moderate
     - The model-moving fault goes into a block that stays schematic,
       such as the reference's injection mirror.
     - The fault is the four output units of the reference's injection
       mirror drawn onto iref_osc (a fault of one unit, or of units 0.42 um
       wide, still left 1.0% of lock range and every channel locked,
       design notes 5.17). ``make modelfault`` catches it (finding 8 of
       the first review).

4. Fourth review
================

With every row of the specification met, runs of the landed design
tried cases that no row names, and a reading of the work beyond the
specification raised the faults below. The first three are repaired,
and the last in part. The others stand open until the work that they
name is built, and the table says so. Rows 7 and 8 were found while the
repair of rows 2 and 3 was built.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - The reference started only from an en edge. With en fed from the
       supply while it ramps from 0 V in 10 ns to 1 us, it stayed below
       1 nA at tt and ss, and with a 10 us ramp too. The logic's only
       reset was en falling, so with en high from power-up its flops woke
       at random, and a wake with rf_en low never gave the logic a clock.
       A whole-circuit run at tt with en tied to the supply never raised
       cal_done in 1.8 us.
     - serious
     - The start-up kick is also recharged whenever the loop sits at zero
       current (design notes 1.6). A power-on reset from a supply
       detector, saulock_por, holds every analog block asleep through
       en_on = en AND por_n and clears the logic through its new input
       por_n (design notes 1.7).
     - The supply testbench (reference and reset, en tied high, ramps of
       10 ns and 10 us) with rows at tt, ss and ff; the powerup
       testbench (whole circuit, en tied high, 10 ns ramp) with rows at
       ss and make powerup at tt and ff; the reset test and the logic
       testbench with por_n. The planted fault timer_clear_on_reset is
       caught by the supply rows. Met; figures in doc/power_up.rst.
   * - 2
     - A carrier lost after the first step let cal_done rise on a code
       partly decided by the tank's own signal, which the carrier slicer
       squared, and a window counted with injection on cannot tell that
       signal from a carrier.
     - serious
     - The carrier path has its own slicer, saulock_rf_slicer, which
       squares nothing below 28 to 55 mV peak against a leak of at most
       13.5 mV (design notes 2.7). cal_done now rises only after a lock
       window with injection on (design notes 3.10).
     - The lostcarrier testbench stops the carrier inside the third step
       and checks that cal_done and inj_en stay low to 1.6 us, at tt, ss
       and ff (rows lostcarrier_cal_done and lostcarrier_injection);
       the nocarrier testbench runs to 1.6 us. Met in the clean-clone CI
       run of commit 1fd21e5.
   * - 3
     - With the leak kept out, a carrier lost inside a window stops the
       logic's clock with win high, and at ss a returning 902 MHz carrier
       would end near code 12 instead of 8.
     - serious
     - A count above any code's (64 in a check window, 192 in a long
       one) marks a window left open by the carrier's loss, which is
       counted again (design notes 3.11).
     - The logic testbench sweeps the loss over the whole search with a
       return 500 ns later, at 902 and 928 MHz with the three tables
       (390 wake-ups), and requires cal_done never to rise while the
       carrier is away and the code to end within one of the code from
       en. Met.
   * - 4
     - A warm start's single window at the kept code reads 128 on the
       tank's own leak, and a code left at random by power-up passes it.
     - serious
     - A kept code is valid only after a full calibration since the
       power-on reset, and the warm path waits for the leak fix.
     - Open. No warm start is built.
   * - 5
     - The energy budget counted one saving twice, and a lower tail
       would take the swing at ss and code 31 below its row.
     - serious
     - Shorter overhead outside the windows and a logic designed for
       power.
     - Open. The energy stretch row stays unmet (design notes 5.19).
   * - 6
     - The CI ceiling was already spent before the new runs were added,
       and the lock-range ladder took 29.5 minutes in one run.
     - serious
     - Each addition of runs names the cuts that pay for it.
     - At the code for 915 MHz the ladder and the edge search share one
       run, and the first step of a ladder is measured from 150 ns
       (design notes 5.20). Core runs load osc_clk with the oscillator
       prescaler's input stages alone and read free-running frequencies
       in 200 ns (design notes 5.21). The clean-clone CI run of commit
       e943006 took 39 minutes and 250.9 testbench minutes with no run
       longer than 15.3 minutes, within the 55, 345 and 25 set for this
       step, though the machine ran some 17% faster in that run
       (design notes 5.10). Closed for this step; each later addition
       of runs still names its cuts. The work on cal_done added the
       lostcarrier runs, a wake-up on a 12 mV carrier, longer nocarrier
       runs and a lock window in every wake-up, and the calibration
       runs now stop where injection turns on. Its clean-clone CI run
       (commit 1fd21e5) took 53 minutes and 330.5 testbench minutes
       with no run longer than 17.1 minutes, within the 60, 360 and 25
       set for it.
   * - 7
     - A 12 mV carrier at ss calibrated on code 15 and slipped 18 cycles
       in the hold window with cal_done high (make weakest at the
       working tree of commit dc30222).
     - serious
     - The carrier slicer's threshold (28 mV at ss) keeps such a carrier
       from clocking the logic, and the lock window keeps cal_done low
       on any slip that it sees.
     - Row weak_carrier_false_lock: a wake-up at ss on a 12 mV carrier
       whose figure is 1 when cal_done is high at the end while the hold
       window has a slip or an error above 0.1%. Met (cal_done stays
       low). make weakest records every corner again (datasheet
       section 6.3).
   * - 8
     - A lock window judged on its count alone passed an unlocked tank.
       With a carrier near the slicer's threshold the slicer misses
       edges, the logic's clock runs slow, the search aims the tank at
       that clock, and the lock window counts 128 against the same slow
       clock (model, logic testbench, cal_done on code 21 with the tank
       drifting 20 cycles in 500 ns).
     - serious
     - The lock window also samples the tank's phase (osc and q1) at the
       logic's clock edges, which fall on carrier edges whether or not
       some are missed, and passes only when one of the two holds still
       (design notes 3.10).
     - The logic testbench's carriers near the threshold at every table
       and its beat cases. The planted fault lock_phase_never_compared,
       which leaves the count alone, is caught by the logic testbench.

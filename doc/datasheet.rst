.. ----------------------------------------------------------------------
.. datasheet.rst  saulock carrier-locked clock datasheet
.. ----------------------------------------------------------------------

======================================================
saulock: carrier-locked 902 to 928 MHz clock in SKY130
======================================================

1. Description
==============

saulock gives a battery-assisted UHF tag a full-swing clock at the
frequency of the reader's carrier, from 902 to 928 MHz. An NMOS
cross-coupled LC oscillator is injection-locked to the received carrier.
The tank's centre frequency moves far more over process than the lock
range, so every rising edge of en starts a successive-approximation
calibration of a 5-bit MIM capacitor bank. The logic counts oscillator
cycles in windows of 128 carrier cycles with injection off, keeps or
drops one bank bit per window, then turns injection on and counts one
more window to see the clock locked before it raises cal_done and turns
the carrier slicer off. The clock is locked about 1 us after en at every corner, and
the circuit draws 2 mA while locked and 0.05 uA or less asleep. A
power-on reset enables the analog blocks and releases the logic only
once the supply is up, so the circuit starts the same way when the
supply comes up with en already high.

The block diagram below shows the signal path. The tank inductor (20 nH,
Q of 10, centre tap at vdd) is off the die.

::

               +-----+  en_on  +-----------+   iref_osc, iref_inj
     en ------>| AND |-------->| bias      |---------------------+
         +---->|     |         +-----------+                     v
         |     +-----+   (en_on also enables the core, slicers and prescalers)
     +---+---+
     | por   |--- por_n to saulock_sar
     +-------+
                                        +-----------------------------+
     rf_in --+------------------------->| osc: cross pair, tail,      |<== ind_p/ind_n
     (300 R) |                          |      injection pair         |
             |                          | bank: 5-bit MIM, nfet sw.   |
             |                          +-------------+---------------+
             |                                        | tank_p
             |   +--------------+            +--------v-------+
             +-->| slicer (rf)  |            | slicer (osc)   |-----> clk_out (50 fF)
                 +------+-------+            +--------+-------+
                        |                             |
                 +------v-------+            +--------v-------+
                 | /2 /2 TSPC   |            | /2 /2 TSPC     |<-- win, clr
                 +------+-------+            +---+----+---+---+
                        | clk = fc/4             q1   q2
                 +------v----------------------------v----v----+
                 | saulock_sar (sky130_fd_sc_hd)               |--> code[4:0], inj_en, rf_en, cal_done
                 +---------------------------------------------+

Every figure below is tagged with its source and names its run. The
sources are:

- extracted: the whole circuit with the oscillator core as drawn and
  extracted (capacitance only), the reference, power-on reset, slicers
  and prescalers as schematics, and the logic as RTL under ngspice's d_cosim;
- schematic: the blocks as hand-written subcircuits, no layout;
- model: the real-number SystemVerilog model of the analog blocks around
  the logic (its equations and parameters are in the model document);
- flow: the logic routed by the stock OpenROAD flow on sky130hd and
  timed by OpenSTA.

2. Pins
=======

The top-level subcircuit ``saulock`` in ``cells/saulock.spice`` has the
pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - en
     - input
     - Enable, active high. Low is sleep, and every rising edge starts a
       new calibration. With en already high, the end of the power-on
       reset starts one.
   * - rf_in
     - input
     - Received carrier, AC-coupled, 150 mV peak behind 300 ohm nominal
   * - ind_p, ind_n
     - inout
     - Ends of the centre-tapped tank inductor
   * - clk_out
     - output
     - Full-swing clock at the carrier frequency, into 50 fF
   * - cal_done
     - output
     - High once a lock window has seen the clock locked to the carrier.
       It stays high, with the code held, until en falls.

3. Operating conditions
=======================

The circuit is specified over the conditions below. Every figure of this
datasheet is given at the three corners of the table, which bound them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd
     - Temperature
     - Resistors and MIM capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.62 V
     - 0 C
     - high
   * - ff
     - fast
     - 1.98 V
     - 70 C
     - low

The carrier is a sine from 902 to 928 MHz, 150 mV peak behind 300 ohm,
unless a section gives another amplitude. clk_out drives 50 fF. The
sleep current is specified at 70 C.

Every figure holds with the tank inductor alone across ind_p and ind_n.
Capacitance that pads, bond wires or the board add at those pins lowers
every code's frequency. At ss the top code (code 0, 978.0 MHz in the
code table of section 5.2, model testbench of the clean-clone CI run of
commit aa25892) is only 5.4% above 928 MHz, so once that margin is used
up the calibration fails, first at the top of the band at ss.

4. Electrical characteristics
=============================

The table below gives every row of the specification, and the project's
own rows, at every corner. It was generated by ``make results`` from the
spec folder of the clean-clone CI run of commit 1fd21e5, which ended in
SIGNOFF PASS, with the carrier slicer's threshold and the lock window. The curves and code
tables of sections 5 and 6 come from the clean-clone CI run of commit
aa25892, before it, and say so. Rows marked "extracted core" simulated the drawn core; the
sign-off command labels every figure "on the schematic" because some
block of each run has no layout. A dash is a corner at which the row is
not specified.

.. include:: results_table.rst

5. Calibration
==============

5.1 Sequence
------------

After en rises the reference settles in 37 to 65 ns and the tank starts
in 18 to 37 ns (section 8). The logic then runs short check windows at
code 0 until the oscillator is seen running, followed by five windows of
128 carrier cycles, one for each bit from the most significant. A bit is
kept when the oscillator counts fewer than 128 cycles in its window,
since more capacitance lowers the frequency. The first step is repeated
while its count is below 96, which only a tank that started late can
give. After the last bit, injection turns on, and eight clocks later
the logic counts one more window of 128 carrier cycles, the lock window.
It also samples the tank's square wave and the count's parity at each
of its clock edges. The clock's edges fall on carrier edges, so a
locked tank shows the same phase at all of them. The window passes when
it counts 127 to 129 tank cycles and at least one of the two samples
held still. cal_done then rises, and the carrier slicer and the
logic's clock stop. A lock window that fails sends the logic back to
the check windows with injection off. At tt and 915 MHz the clock locks
997 ns after en and cal_done rises 1175 ns after en (extracted, wakeup
testbench of the clean-clone CI run of commit 1fd21e5).

The phase samples are compared over the last 112 carrier cycles of the
window, and any slip there moves them. A beat near the edge of the lock
range of one slip in N carrier cycles therefore passes a lock window
with a probability of about 1 - 112/N (about one in two for one slip in
256 cycles), and a beat of one slip in 112 cycles or faster never
does. Within the band and above the slicer's threshold the lock range
is several times the calibration error, so such a beat needs a carrier
near the threshold.

5.2 Code table
--------------

The free-running frequency of the extracted core was measured at codes
0, 1, 2, 4, 8, 16 and 31 at each corner and fitted as
1/f\ :sup:`2` = a + one term a bit + c (code/31)\ :sup:`2`. The fit is
within 0.18% of the measured frequency at codes 13 and 22, which it did
not use. The table below gives the fitted frequency in MHz at every
code (extracted, model testbench of the clean-clone CI run of commit
aa25892). The model's parameter files committed since were made by the
model testbench at commit 96f7a3c, and their codes differ from this
table by 0.014% at most.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - Code
     - tt
     - ss
     - ff
   * - 0
     - 1025.6
     - 978.0
     - 1077.2
     - 16
     - 899.4
     - 850.9
     - 952.6
   * - 1
     - 1017.0
     - 969.1
     - 1069.1
     - 17
     - 894.1
     - 845.5
     - 947.7
   * - 2
     - 1005.9
     - 957.9
     - 1058.1
     - 18
     - 887.1
     - 838.6
     - 940.6
   * - 3
     - 997.9
     - 949.7
     - 1050.6
     - 19
     - 882.2
     - 833.5
     - 935.9
   * - 4
     - 986.6
     - 938.5
     - 1038.9
     - 20
     - 874.8
     - 826.3
     - 928.2
   * - 5
     - 979.1
     - 930.8
     - 1031.8
     - 21
     - 870.1
     - 821.5
     - 923.7
   * - 6
     - 969.4
     - 921.0
     - 1022.2
     - 22
     - 863.8
     - 815.2
     - 917.3
   * - 7
     - 962.4
     - 913.8
     - 1015.5
     - 23
     - 859.3
     - 810.7
     - 913.1
   * - 8
     - 951.1
     - 903.1
     - 1003.5
     - 24
     - 851.7
     - 803.6
     - 904.9
   * - 9
     - 944.6
     - 896.4
     - 997.3
     - 25
     - 847.5
     - 799.3
     - 900.9
   * - 10
     - 936.0
     - 887.8
     - 988.7
     - 26
     - 841.8
     - 793.6
     - 895.1
   * - 11
     - 929.9
     - 881.5
     - 982.9
     - 27
     - 837.8
     - 789.5
     - 891.2
   * - 12
     - 921.0
     - 872.8
     - 973.7
     - 28
     - 831.7
     - 783.6
     - 884.9
   * - 13
     - 915.2
     - 866.8
     - 968.2
     - 29
     - 827.9
     - 779.7
     - 881.2
   * - 14
     - 907.5
     - 859.2
     - 960.5
     - 30
     - 822.7
     - 774.5
     - 875.9
   * - 15
     - 902.1
     - 853.6
     - 955.3
     - 31
     - 819.0
     - 770.8
     - 872.5

.. figure:: frequency_code.png

   Free-running frequency against code (extracted, model testbench of
   the clean-clone CI run of commit aa25892). Lines are the fitted
   tables, points the measured codes.

The band from 902 to 928 MHz is calibrated onto codes 11 to 16 at tt,
5 to 9 at ss and 20 to 25 at ff (section 5.3), so at least five codes
are left at each end of the bank.

5.3 Calibration error
---------------------

The model was run over every 500 kHz channel from 902 to 928 MHz at
each corner, with the logic's own RTL. Every one of the 159 channels
calibrated and locked, and the free-running error at the chosen code
stayed within +0.80% at tt, +0.92% at ss and -0.75% at ff, against a
limit of 2.5% (model, model testbench of the clean-clone CI run of
commit aa25892). On transistors the error was -0.61 to +0.24% at the
band edges and +0.14 to +0.17% over eight mismatch samples at 915 MHz
(section 4).

.. figure:: sweep_error.png

   Free-running error at the calibrated code against channel, per
   corner (model, model testbench of the clean-clone CI run of commit
   aa25892).

6. Lock range
=============

6.1 Against code
----------------

The core alone was locked at the codes nearest 902, 915 and 928 MHz and
the carrier stepped outward on each side to 3, 3.75, 4.5 and 5.25%.
At the code for 915 MHz the edge of the holding range was then found by
stepping the carrier by 0.25% every 110 ns from 4.5% until the core
slipped. The table gives the largest offset held (extracted, lockrange
testbench of the clean-clone CI run of commit aa25892).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (centre)
     - Held below
     - Held above
   * - tt
     - 16 (899.2 MHz)
     - 5.25% or more
     - 5.25% or more
   * - tt
     - 14 (910.2 MHz)
     - 7.00% (edge)
     - 6.25% (edge)
   * - tt
     - 12 (923.0 MHz)
     - 5.25% or more
     - 5.25% or more
   * - ss
     - 9 (896.3 MHz)
     - 5.25% or more
     - 5.25% or more
   * - ss
     - 7 (916.1 MHz)
     - 7.25% (edge)
     - 6.25% (edge)
   * - ss
     - 6 (922.8 MHz)
     - 5.25% or more
     - 5.25% or more
   * - ff
     - 25 (899.3 MHz)
     - 5.25% or more
     - 5.25% or more
   * - ff
     - 23 (913.3 MHz)
     - 6.75% (edge)
     - 5.50% (edge); the coarse steps held 4.5% and lost 5.25%
   * - ff
     - 21 (922.9 MHz)
     - 5.25% or more
     - 4.5%, slipped at 5.25%

The range is narrowest at ff toward 928 MHz, and narrower above the
centre than below it at every corner. The least, 4.5% above the centre at ff, is still 1.5
points above the specified 3%.

6.2 Against carrier amplitude
-----------------------------

The edge above the centre at the code for 915 MHz grows with the
carrier, though less than in proportion between 150 and 200 mV. The table gives it at three
amplitudes, found by the same 0.25% ladder (extracted, model testbench
lock-term runs: 150 mV from the clean-clone CI run of commit aa25892,
100 and 200 mV from make model-amplitudes at commit aa25892, and the
100 mV runs of tt and ss repeated with the ladder's first-step fix of
the design notes, at the working tree of commit dc30222).

.. list-table::
   :header-rows: 1

   * - Carrier peak
     - tt
     - ss
     - ff
   * - 100 mV
     - 4.00%
     - 4.25%
     - 3.00%
   * - 150 mV
     - 6.50%
     - 6.25%
     - 5.75%
   * - 200 mV
     - 7.75%
     - 7.50%
     - 7.25%

.. figure:: lock_amplitude.png

   Edge of the holding range above the centre at the code for 915 MHz
   against carrier amplitude (extracted, runs as in the table above).

The model's sweep over all 53 channels still calibrated and locked every
channel at 100 and 200 mV, each with its own lock term.

6.3 Weakest carrier
-------------------

The whole circuit was woken at 915 MHz with carrier peaks of 70, 50,
35, 25, 18 and 12 mV, every level run whatever the level above it did
(``make weakest``). A level counts as locked when the hold window has
no slip and a period error within 0.1%. The table gives the outcome at
every level (extracted, make weakest at commit a638f20).

.. list-table::
   :header-rows: 1

   * - Corner
     - Carrier slicer's threshold
     - Locked, code, cal_done after en
     - Not locked
   * - tt
     - 34 mV
     - 70 and 50 mV, code 13, 1176 ns
     - 35 mV: windows counted again, no cal_done; 25, 18 and 12 mV: no
       window
   * - ss
     - 29 mV
     - 70, 50 and 35 mV, code 7, 1178 to 1181 ns
     - 25 mV: check windows counted again, no cal_done; 18 and 12 mV: no
       window
   * - ff
     - 55 mV
     - 70 mV, code 23, 1176 ns
     - 50 mV: check windows counted again, no cal_done; 35, 25, 18 and
       12 mV: no window

Every level that locked did so on the code of a 150 mV carrier, and at
no level did cal_done rise without a clean lock. The carrier slicer's
threshold sets the weakest carrier served, so a carrier below 34 mV at
tt, 29 mV at ss and 55 mV at ff never clocks the logic, and the circuit
waits with cal_done low as with no carrier (section 9.1). A carrier
near the threshold meets the tank's leak beating against it, and the
slicer misses edges. The logic's clock then runs so slow that its
windows read as left open by a lost carrier and are counted again, as
at 35 mV at tt, 25 mV at ss and 50 mV at ff, so the search runs on with
cal_done low. Before the threshold the slicer also squared carriers of
8 to 18 mV, and a 12 mV carrier at ss calibrated on a wrong code and
slipped with cal_done high (design review, fourth review, finding 7).

7. Current and energy
=====================

The table gives the supply current in each state (extracted, clean-clone
CI run of commit 1fd21e5).

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss
     - ff
   * - Locked, 915 MHz
     - 2.00 mA
     - not specified
     - not specified
   * - en high with no carrier, logic in reset
     - 1.33 mA
     - 1.03 mA
     - 1.76 mA
   * - Asleep, 70 C
     - 0.021 uA
     - 0.018 uA
     - 0.050 uA

The energy from en to lock at tt and 915 MHz is 2.59 nJ on the
extracted whole circuit. That run holds the logic as RTL under
d_cosim, which draws no supply current, so the figure leaves out the
logic's own switching; it includes the kit buffers that carry the
logic's outputs. The wakeup_energy row judges that figure alone, and its
stretch limit of 2 nJ is not met.

The logic's share was computed by OpenSTA on the routed netlist, from
the activity of the logic testbench's wake-up at 915 MHz on the tt tank
(1174 ns from en to cal_done, the lock window included). The logic's
clock stops at cal_done, so this is its whole energy in a wake-up,
counted to cal_done rather than to lock. The table sums the two parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Energy
     - Source
   * - Whole circuit without the logic's switching, tt, en to lock
     - 2.59 nJ
     - extracted, clean-clone CI run of commit 1fd21e5
   * - Logic, slow view (ss, 1.60 V, 100 C), en to cal_done
     - 1.15 nJ (0.98 mW)
     - flow, flow testbench of the clean-clone CI run of commit 1fd21e5
   * - Logic, fast view (ff, 1.95 V, -40 C), en to cal_done
     - 1.70 nJ (1.45 mW)
     - flow, flow testbench of the clean-clone CI run of commit 1fd21e5
   * - Wake-up in all
     - 3.7 to 4.3 nJ
     - sum of the above

The flow times the slow and fast views only, and these bracket tt. In
the flow run of commit aba2cc4 the registers took 40% of the logic's
power at the slow view, the combinational cells 32% and the clock tree
28%; that split was not read again.

8. Start-up and wake-up
=======================

The reference settles within 5% of its final current 52.3, 70.9 and
39.0 ns after en at tt, ss and ff (schematic, startup testbench), and
the oscillator slicer's edges are steady, each one period after the
last, from 25, 41 and 19 ns after en (extracted, model testbench's
start-up term). The wake-up from en to lock is 956 to 1011 ns at the
band edges over the three corners and 997 ns at tt and 915 MHz, against
a limit of 1500 ns (section 4). cal_done rises after the lock window,
1158 to 1194 ns after en at the band edges and 1175 ns at tt and
915 MHz, within the project's limit of 1300 ns. These figures are from
the clean-clone CI run of commit 1fd21e5.

The circuit also starts when the supply comes up with en already high.
The power-on reset holds every analog block asleep and the logic in
reset until the supply has passed 1.17 to 1.38 V over the corners (on
a 10 us ramp) and for a hold time after a fast one, and its end then
acts as the enable edge. After a 10 ns ramp the reference is within 5%
of its final current 99, 189 and 67 ns after the supply reaches 1.60 V
(tt, ss, ff), and the whole circuit locks 1127 ns after the supply
reaches 1.62 V at ss, against the wake-up limit of 1500 ns (supply and
powerup testbenches of the same run). The power-up document gives the
figures at every corner and the other orders of supply and en.

.. figure:: wakeup_tt_915.png

   Wake-up at tt and 915 MHz: the tank's differential voltage with the
   logic's windows, the supply current, and clk_out against the carrier
   in the last 20 ns (extracted, make wakeup in a fresh clone of commit
   11d6081).

9. Special cases
================

9.1 No carrier
--------------

The carrier slicer squares nothing below its threshold of 28 to 55 mV
peak over the corners (34 mV at tt), while the tank's own signal, which
the injection pair couples onto rf_in, stays below 13.5 mV peak. With no
carrier the logic's clock never starts, so the logic stays in reset with
injection off and cal_done low, and the oscillator, reference and
slicers draw the current of section 7 for as long as en is high
(extracted, nocarrier testbench at tt, ss and ff, 1.6 us). There is no
time-out, so the host must take en low when no reader answers.

9.2 A carrier that arrives late or is lost
------------------------------------------

A carrier that arrives during the search starts the logic's clock, and
the search runs from there as it would from en. The logic testbench
sweeps the arrival over the whole search at 902 and 928 MHz with the
tank of each corner (390 arrivals, model), and each ends within one code
of the code from en.

A carrier lost during the search stops the logic's clock where it is.
The oscillator's count in a window left open saturates, and a count
above that of any code (64 in a check window, 192 in a long one) makes
the logic count the window again when the carrier returns. The logic
testbench sweeps the loss over the whole search with a return 500 ns
later (390 wake-ups, model), and cal_done never rises while the carrier
is away and each ends within one code of the code from en. With the
carrier stopped inside the third step and not back, cal_done and inj_en
stay low to 1.6 us at tt, ss and ff (extracted, lostcarrier testbench).
A gap of less than about 70 ns inside a window lifts its count too
little to be seen and can move that step's bit. The lock window then
decides, so cal_done rises only with the clock locked, possibly on a
code off by more than one.

9.3 Re-enable
-------------

Every rising edge of en starts a new calibration from reset, whatever
the logic was doing. Taken low for 200 ns about 200 ns after cal_done
and raised again, the whole circuit calibrated again in 974 ns and
locked 994 ns after the second edge with no slip (extracted, rewake
testbench of make crossings at commit 71d89c7). The logic testbench
takes en low for 50 ns at 22 points spread over the search, 50 to
1100 ns after en, at 902 and 928 MHz, and each wake-up calibrates
within one code of the code from en (model).

9.4 Reader modulation and channel changes
-----------------------------------------

Once cal_done is high the logic's clock is stopped, the carrier slicer
is off and the code is held until en falls, so nothing in the circuit
reacts to the carrier's amplitude. While the carrier is low the tank
runs at its calibrated code, within the calibration error of its
channel, and clk_out keeps running. When the carrier returns, injection
pulls the tank in again, and the lock range at 150 mV spans the whole
band from either edge (section 6), so a carrier that returns on another
channel locks as well. No new calibration is started.

``make modulation`` wakes the whole circuit on a 150 mV carrier and,
1.4 us after en, lowers the carrier in one of three ways: to 20% of its
amplitude for 2 us at 915 MHz, off for 2 us at 915 MHz, and off for
1 us after a wake-up at 902 MHz, back at 928 MHz. Each run goes on
500 ns past the carrier's return. The clock's longest and shortest
periods and its shortest high or low pulse are read from cal_done to
the end of the run and given against the period of the channel of the
wake-up. Its frequency while the carrier is low is the mean from the
carrier's drop to its return, against that channel. Relock is the time
from the carrier's return to lock, by the criterion of the wake-up time,
and slips are counted over the last 300 ns. The table gives the
results (extracted, make modulation at commit 6e41b99).

.. list-table::
   :header-rows: 1

   * - Carrier low
     - Corner
     - Longest / shortest period
     - Shortest pulse
     - clk_out while low, MHz (error)
     - Relock, ns
     - Slips
     - cal_done held
   * - 80% for 2 us, 915 MHz
     - tt
     - 1.0026 / 0.9946
     - 0.493
     - 914.99 (-0.001%)
     - 1.6
     - 0
     - yes
   * - 
     - ss
     - 1.0047 / 0.9928
     - 0.486
     - 914.98 (-0.002%)
     - 4.1
     - 0
     - yes
   * - 
     - ff
     - 1.0052 / 0.9844
     - 0.488
     - 914.97 (-0.004%)
     - 7.0
     - 0
     - yes
   * - 100% for 2 us, 915 MHz
     - tt
     - 1.0259 / 0.9999
     - 0.493
     - 914.56 (-0.048%)
     - 10.4
     - 0
     - yes
   * - 
     - ss
     - 1.0753 / 0.9999
     - 0.489
     - 914.68 (-0.035%)
     - 13.9
     - 0
     - yes
   * - 
     - ff
     - 1.0448 / 1.0000
     - 0.497
     - 910.63 (-0.478%)
     - 14.6
     - 0
     - yes
   * - Off for 1 us, 902 to 928 MHz
     - tt
     - 1.0609 / 0.9719
     - 0.482
     - 897.33 (-0.517%)
     - 20.1
     - 0
     - yes
   * - 
     - ss
     - 1.0612 / 0.9720
     - 0.479
     - 901.32 (-0.076%)
     - 21.5
     - 0
     - yes
   * - 
     - ff
     - 1.0025 / 0.9548
     - 0.472
     - 901.76 (-0.027%)
     - 7.1
     - 0
     - yes

The clock never stopped and never made a pulse shorter than 47% of a
period. At 80% depth the 30 mV that remains keeps the tank locked, so
the clock stays on the carrier's frequency. With the carrier off the
tank runs within 0.52% of its channel, and a carrier that returns
locks within 22 ns, on another channel too. The longest period, up to
7.5% above the channel's, comes in the few cycles in which the tank is
pulled in after the carrier's return. cal_done stayed high through
every case, with no slip after the return.

10. Logic implementation
========================

The calibration logic (``rtl/saulock_sar.sv``) was taken through the
stock OpenROAD flow on sky130hd (floorplan, placement, clock tree,
routing and the KLayout rule deck) with the slow and fast views of the
table in section 7 and a 5% derate on every delay. Two clocks reach it.
clk is the carrier divided by four (4.3 ns), and the count clock is the
oscillator divided by four (3.5 ns, the top of the bank at ff), which
clocks only the period counter. The two are asynchronous groups, and
each crossing is bounded on its own: the count to its read within 8 ns,
and clr to the counter within one clk period. en and por_n clear the
reset synchroniser through one AND gate and leave it through two
registers, so neither is timed against clk. The tank's square wave
(osc) reaches the lock window's phase sampler through two registers and
is timed for setup only. The results are given below (flow, flow
testbench at commit 691d526).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow view
     - Fast view
   * - Worst setup slack
     - 0.042 ns
     - 2.485 ns
   * - Worst hold slack
     - 0.202 ns
     - 0.114 ns
   * - Slew, capacitance and fanout violations
     - 0
     - 0
   * - Power over one calibration, en to cal_done
     - 0.98 mW
     - 1.45 mW

The routed logic holds 495 cells, 52 of them sequential, with
3860 um\ :sup:`2` of cells on a die of 10214 um\ :sup:`2`. Detailed
routing, the antenna check and the KLayout rule deck found no
violation. The flow testbench prints these figures for the rows
flow_violations, flow_setup and flow_hold (section 4).

11. Noise
=========

The slicers' noise was estimated with the small-signal noise analysis
of ngspice (.noise) about the slicer's operating point at a crossing,
not with a transient noise run, so it is an estimate. The noise from
1 MHz to 10 GHz is read at the second stage and referred to the input
through the gain at 915 MHz, and the added jitter is that noise divided
by the input's slope at the crossing at 915 MHz. The table gives the estimate
(schematic, make noise at the working tree of commit 1b801b4, whose
oscillator slicer figures equal those of commit dc30222). The carrier
slicer is taken at its threshold crossing. The method and the densities
are in the noise document.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Carrier slicer, input-referred noise
     - 345 uV rms
     - 501 uV rms
     - 355 uV rms
   * - Carrier slicer, added jitter at 150 mV
     - 400 fs rms
     - 580 fs rms
     - 412 fs rms
   * - Oscillator slicer, input-referred noise
     - 295 uV rms
     - 426 uV rms
     - 298 uV rms
   * - Oscillator slicer, added jitter at 217 mV per side
     - 236 fs rms
     - 341 fs rms
     - 239 fs rms

Only the oscillator slicer's jitter reaches clk_out, because the
carrier slicer is off once injection starts. At ss the tank's swing at
code 31 is 146 mV per side, which would raise it to about 510 fs. Once
locked, clk_out follows the carrier's phase inside the lock range, so
the carrier's own phase noise passes to the clock. The free-running
tank's phase noise was not estimated, since .noise does not apply to an
oscillator.

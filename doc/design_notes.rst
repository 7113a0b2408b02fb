.. ----------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------

====================
saulock design notes
====================

Each failure met while designing saulock is kept here with its cause and
fix, in the order in which it was met.

Runs named below by commits 3266bb0, cbe1189, c6b5fb2, 2933c13, 88dbd27,
9e73fd7 and b5d8fa1 were made on commits of a session whose hand-in was
cut off before it landed. Those commits do not exist in this history:
their work was committed again, as it stood at the end of that session,
in commits a14da38 (layout) and 1f53e82 (extracted core in every run,
lock-range edge). The figures of README section 2 and doc/results.md
come from the clean-clone CI run of commit 71d89c7 of this history, and
those of doc/crossings.rst from a make crossings run of the same commit.

1. Reference
============

1.1 Start-up path drew current in sleep
---------------------------------------

The first start-up path injected current from the PMOS gate node into the
NMOS gate node with no enable device in its path. In sleep it fought the
clamps and drew about 48 uA. An NMOS gated by en was put in series with
the kick path.

1.2 Slow start-up
-----------------

With the kick device's source on the NMOS gate node, the kick had little
gate drive and was cut off before the loop took over, so the current crept
in over about 200 ns. The kick now pulls the PMOS gate node straight to
vss, which settles in 35 to 50 ns over the corners (startup testbench).

1.3 Weaker kick
---------------

Lengthening the kick device to 4 um to cut the start-up overshoot pushed
the settling time at ss to 220 ns, so 1 um was kept. The output current
overshoots to 3.5 to 4.75 times its final value for about 10 ns.

1.4 Cascodes
------------

A low-threshold NMOS cascode biased from the NMOS gate node left the
degenerated devices with about 50 mV across them, in triode. PMOS cascodes
only improved the supply sensitivity from 3% to 2%. The 8:1 ratio with
1 um devices gives 2.3% over the supply range without cascodes.

1.5 Loop-gain testbench on a copy
---------------------------------

The first loop-gain testbench opened the loop in a hand copy of the
reference, which would drift from the real block. The reference is now
saulock_bias_core with its mirror gates on a port, and saulock_bias closes
the loop, so the testbench opens the very block that is simulated
everywhere else.

1.6 No start from a supply ramp with en high
--------------------------------------------

The kick node was charged only while en was low, so the loop started
from an en edge and never from a supply that came up with en already
high. In one-off runs of the reference alone (schematic, startup
testbench's diode loads, en from the kit buffer fed by the supply) with
ramps of 10 ns, 100 ns, 1 us and 10 us, the output ended at 24 to
125 pA at tt and ss, and at its full 26.5 uA at ff, where leakage
started it. A whole-circuit run at tt with en tied to the supply
(powerup testbench, commit 3d04cea's circuit) never raised cal_done in
1.8 us. A long pfet (XM13, 0.42/4 um) now recharges the kick node from
vdd whenever ngate is low, so the loop starts from any zero-current
state while en is high. Once the loop runs, XM10 holds the kick node at
3 mV (tt) to 8.5 mV (ff) against it, which costs 0.23 uA awake at tt
and 0.91 uA at ff, and nothing asleep, where XM9 already holds the node
at vdd. The same one-off runs then ended at 20.19, 16.25 and 26.49 uA
at tt, ss and ff for every ramp. ref_startup moved from 48.8, 65.3 and
36.8 ns to 52.3, 70.9 and 39.0 ns (tt, ss, ff), and ref_loop_gain stayed
at -8.04, -8.04 and -7.99 dB (startup and stability testbenches).

1.7 Power-on reset
------------------

The logic had no reset but en low, so the reference's fix alone left it
waking at random with en high. saulock_por holds por_n low until the
supply passes one pfet and one nfet gate drop at the trip current (a
diode stack sensed by a mirror), and then for the time that a long pfet
takes to charge 85 fF, so that a fast ramp also gets a reset of some
tens of ns. Once released, a latch pulls the stack's top to vdd and
opens its foot, so only leakage flows. por_n clears the logic with en,
and en_on = en AND por_n (a kit and2 cell) enables every analog block,
so the reference and the rest see an en edge when the reset ends
whatever the order of supply and en.

In the supply testbench (10 us ramp) the reset ends at 1.29, 1.38 and
1.17 V at tt, ss and ff. After a 10 ns ramp it ends 46.7, 117.7 and
27.5 ns after the supply reaches 1.60 V, and the reference is within 5%
99.3, 188.9 and 66.5 ns after that moment. The timer's pfet current
spreads about four times over the corners, which sets the ss figure.
The reset and its gate leak 31 to 69 pA at 70 C, and the sleep testbench
moved by +0.00097, -0.00008 and +0.00003 uA at tt, ss and ff against the
circuit without them (0.01867, 0.01635 and 0.04764 uA), inside the
testbench's own settling. In one-off runs en rising 1 us after a 10 ns
ramp, and en toggled high, low and high during a 1 us ramp, each left
the reference at its final value. A dip of the supply to 0.5 V for
2 us does not assert the reset again, and the reference recovers
through XM13. A dip to 0 V for 2 us asserts it only partly at ss
(por_n falls to 0.44 V) and releases it some 11 ns after the supply
returns, without the full hold time, for a cause not yet traced; the
reference recovers at every corner. The reset is
therefore a power-on reset, not a brown-out detector.

2. Slicers and prescalers
=========================

2.1 Slicer dead at ss
---------------------

A regular-threshold inverter biased at its trip point draws only 1.5 uA at
ss, 1.62 V and 0 C, which gives no gain at 1 GHz. Both gain stages of the
slicer use low-threshold devices.

2.2 Second-stage trip offset
----------------------------

The narrow low-threshold nfet put the second stage's trip point about
12 mV above the first stage's. Sizing the pair at 1.26 um and 0.7 um
brought it within 5 mV.

2.3 Output duty skew
--------------------

The 0.18 um output pfet skewed the duty cycle by 2.5%. Widening it to
5.2 um fixed it.

2.4 Sleep leakage of off pfets
------------------------------

An off pfet_01v8 of 0.15 um length leaks 29 nA/um at ff and 70 C. The win
inverter of the carrier prescaler, whose win is tied high, leaked about
36 nA alone. Every pfet that is off in sleep is now 0.18 um long, which
leaks 1.2 nA/um.

2.5 Window gate too slow
------------------------

win went through a NAND3 and a weak latch and lagged the input by 100 to
130 ps, so a window that closed 106 ps before an edge still counted it.
Clear and enable moved into the clock NAND, the latch stack was
strengthened, and the latch clock was delayed by two inverters. The gate
now decides within 25 ps of the slicer's rising edge, so an edge is
counted when win is high at its rising edge.

2.6 Charge node sag
-------------------

While a TSPC stage rests with its clock high, its charge node sagged to
about 1 V within 1 us at ff and 70 C. A weak pull-up from the stage output
(0.42/1 um pfet) now holds it. The first node of stage 1 still floats in
one rest state and drifts to about 0.7 V after 1 us at ff and 70 C, while
the outputs hold for 3 us.

2.7 Carrier slicer threshold
----------------------------

The tank leaks onto rf_in through the injection pair's gate-drain
capacitance, and the carrier slicer, a copy of the oscillator slicer,
squared that leak, so the logic ran on the tank's own signal
(section 3.6). With the carrier source at 0 V and 300 ohm, the leak at
rf_in is 22 mV peak to peak at tt and 27 mV at ff while the tank starts
(up to 13.5 mV peak), 10 to 22 mV later and about 10 mV at ss
(nocarrier testbench, signoff sim at tt, ss and ff). The carrier path
now has its own cell, saulock_rf_slicer, which squares nothing below
about 28 mV peak. The oscillator slicer is unchanged, so clk_out's duty
does not move.

The input network and the self-biased first stage are those of
saulock_slicer, so the load on rf_in, the leak and the lock range stay
as they were. The threshold is set by the second stage, whose trip point
lies above the first stage's bias (a 1.6/0.35 um pfet against a
0.42/0.3 um nfet). It toggles only once the first stage's output rises
that far, which at a gain of about 7 at 915 MHz takes 28 to 55 mV peak
at rf_in. A following stage with a high trip point passes the short
pulses that the second stage makes near the threshold. The second stage
rests high, as it is held asleep, so the slicer makes no edge while its
bias settles after en. A second stage with its trip below the bias was
tried first. It gave one edge at the end of the settling (8.9 ns after
en at ss), and its weak pull-up raised the threshold at ss to 75 mV.

The threshold (the least peak squared on every cycle) was read from a
915 MHz sine whose peak ramps from 0 to 100 mV over 150 ns, fed through
300 ohm into the slicer and a saulock_prescaler. The first edge came on
the same cycle as steady squaring at every corner, so onset and
threshold agree. Every 100, 150, 200 and 400 mV carrier at 902 and
928 MHz gave one slicer edge per cycle to the end of the 200 ns run. A
20 mV sine at 902 and 928 MHz gave no edge at any corner, including the
settling after en. The figures below come from an ngspice deck with the
corners' model sections as signoff writes them, one run per corner.

.. table:: Carrier slicer figures

   ================  =========  =======  =============  =======  ==========  ======
   Corner            Threshold  No edge  Start, 150 mV  Current  Old slicer  Margin
                     (mV)       (mV)     (ns)           (uA)     (uA)        (deg)
   ================  =========  =======  =============  =======  ==========  ======
   tt                33.8       30       5.4 to 5.5     116.0    116.8       86.5
   ss                28.1       20       5.8 to 6.5     66.6     66.6        83.3
   ff                54.9       30       4.5 to 5.3     198.0    201.7       91.4
   ss_cold_low_rc    29.6       20       3.5 to 4.3     67.1     67.1        80.8
   ff_hot_low_vdd    45.5       30       4.3 to 4.5     114.7    115.9       89.6
   ff_hot_high_rc    52.0       30       7.5 to 7.8     196.4    199.8       93.2
   ================  =========  =======  =============  =======  ==========  ======

The threshold is read on the ramp, and no edge is the largest constant
sine of those tried (20 and 30 mV) that gave no edge. The start runs
from en to the first edge of steady squaring of a 150 mV carrier at 902
and 928 MHz, and the old slicer took 5.3, 5.5, 4.2, 3.3, 4.2 and 7.4 ns
at the same corners. Current is the slicer's mean supply current with a
150 mV carrier at 928 MHz, beside the old slicer in the same deck.
Asleep both cells draw 6.6 to 11.3 nA and differ by less than 1%. The
margin is the loop's phase margin from signoff sim stability at each
corner, with the loop broken in saulock_rf_slicer_open.

3. Logic
========

3.1 Unknown state from time zero
--------------------------------

The Icarus shim of d_cosim sets every input to 0 before any process waits,
so an en held low from time zero gives no falling edge and the logic
stayed unknown. The co-simulation wrapper drives en high for 1 ps and then
low for 1 ps, so the logic always resets.

3.2 Double clocking at the input bridge
---------------------------------------

An input bridge with a band between its low and high thresholds reports an
unknown level inside the band, and the RTL saw 0, x, 1 as two rising
edges. The bridges use one threshold at vdd/2.

3.3 Synthesis check
-------------------

Without the kit's Liberty read first, Yosys saw every flip-flop output as
undriven. The script reads it with read_liberty -lib before synthesis.

3.4 Netlist converter
---------------------

A Tcl regular expression takes its greed from its first quantifier, so a
non-greedy match ran across every cell of the netlist. The converter
matches on [^;]* instead.

3.5 Search bias
---------------

The rule that kept a bit only when N > 128 left the tank fast, between 0
and one step plus one count above the carrier, and every calibrated
error of the sign-off runs was positive (+0.14 to +1.18%). A count of
128 means that the tank ran within one count either side of the carrier
over the window, so the bit is now kept when N >= 128. The logic's
Icarus test then ends on codes between 0.71% below and 0.94% above the
carrier, and checks each code against the code nearest the carrier,
within one code either way. In the CI run of commit 7c3ea25 the errors
at the calibrated code were -0.03% and +0.29% at tt, +0.73% and +0.70%
at ss, +0.58% and +0.51% at ff (902 and 928 MHz), and +0.02 to +0.06%
over the eight mismatch samples at 915 MHz, against +0.99 to +1.02%
before. Only one of the fourteen is below zero, so the search still
leans to the fast side at ss and ff.

3.6 Calibrated on the tank's own signal
---------------------------------------

With the carrier source at 0 V, the whole circuit of commit 8e1d27a
calibrated anyway at tt and ff: cal_done rose at 1074 and 1007 ns and
injection turned on, with code 31 at tt and clk_out at 818.5 MHz. The
injection pair's gate-drain capacitance couples the tank onto rf_in
through the 1 pF coupling capacitor, although its tail is off, and the
carrier slicer squares what arrives. The logic then ran on a quarter of
the tank's own frequency and counted the tank against itself, which
reads 128 in every step, so every bit was kept. At ss the slicer did not
square the 10 mV that reached it, and the logic never left reset
(nocarrier testbench with the logic of that commit, signoff sim at tt,
ss and ff).

The leak measured at rf_in in the same testbench, peak to peak, is
22 mV at tt and 27 mV at ff while the tank starts, then 15 and 22 mV
at code 0 and 10 and 15 mV at code 16, and 10 mV at ss. A threshold in
the carrier slicer was not chosen. The slicer is the cell of the drawn
oscillator slicer, the leak grows with the tank's swing, and a threshold
above 22 mV would eat into the margin of the 100 mV carrier of the
stretch row at every corner. The logic can instead tell the leak by its
frequency, which follows the code while a carrier's does not. The carrier
path has since got its own slicer with a threshold above the leak
(section 2.7).

The check windows now run at code 0 instead of code 16, and the last
one's count is kept. Against a carrier, four times that count exceeds
the first step's count at code 16 by at least 14, because code 0 runs
12 to 14% faster at every corner (the least is at ss and at the fast
crossing with high resistors and capacitors, at 928 MHz). Counted
against itself the tank reads 32 and 128, give or take one each, so
the two agree within 5. Below a difference of 10 the search starts
again from the check windows, with injection off, the carrier slicer on
and cal_done low. A check count of 63 or more is taken as a carrier,
since only a tank at more than twice the clock reads it.

A carrier that arrives during the search meets a first step whose bit
was counted on the leak and is then thrown away, or a first step that
it enters part way. A window entered part way reads between 128 and the
carrier's own count, so the search goes on only when that count is well
below 128, where the carrier alone drops the bit too. In both cases
every kept bit is decided on the carrier. The test costs no time against
a carrier present from en, since only the code of the check windows
moved. The logic grew from 147 to 206 cells (6 flip-flops for the kept
count), which made the sleep testbench at tt about a third slower
(17.0 against 12.5 minutes, section 5.6).

The logic's Icarus test clocks the logic from the tank's own signal
while no carrier above the leak is present. On the logic of commit
8e1d27a it fails the no-carrier cases at the three corners' tanks, a
5 mV carrier, a carrier lost at 100 ns, and the arrival sweeps at 902
and 928 MHz (16 to 29 of 65 arrivals within one code, the rest off by
up to 26 codes). On the mended logic every case passes, at RTL and on
the synthesised netlist.

With a carrier from en, the codes moved in two places between the
clean-clone CI run of commit 71d89c7 and those of commits 67381fd and
c1abff5. At tt and 902 MHz the code went from 15 (+0.35% at the code)
to 16 (-0.31%), and the eight mismatch samples at 915 MHz, which had
ended on codes from -0.54 to +0.15% off, now all end on code 13, +0.11
to +0.15% off. The check windows at code 0 leave the tank at another
phase when the first step opens, and a window that counts 128 or 129
decides a bit on such a tie (section 3.5); this was not traced run by
run. Every other code stayed as it was, and the wake-up times moved by
14 ns at most (999 to 1013 ns at ff and 902 MHz), as the pull-in after
cal_done starts from whatever phase the carrier and the tank have there
(section 5.8).

3.7 Count clock traced into the count's logic
----------------------------------------------

The first run of the stock flow defined the count clock on the q2
port. q2 is also bit 1 of the count and reaches four gates of the
count's comparison as data. OpenSTA carries a clock through
combinational gates, and the tree builder took the comparison's nets
for clock nets, so it buffered them as trees (clkbuf_16 chains on nets
such as the carry of the count) and inserted delay buffers to balance
them. A stop of propagation at those four pins (set_sense) did not stop
the tree builder. The count clock is now defined on the six clock pins
of the period counter, found from the q2 net in the constraints, and
q1 and q2 as data are bounded as inputs of that clock. The tree builder
then builds one tree for each clock and no tree on the count's logic.

3.8 Setup repair stopped short
------------------------------

With a setup margin of 0.05 ns the flow's repair stopped at -0.01 ns on
the path from trial[4] to restart at the slow view (1.60 V, 100 C,
with the 5% derate), where two four-input OR gates take 1.1 ns each.
Aiming the synthesis at a shorter period did not help, because the
flow's ABC already takes its period in picoseconds from the
constraints (4.3 read as 4.3 ps). A setup margin of 0.2 ns makes the
repair size that path up, and the routed logic ends with 0.07 ns of
setup slack at the slow view and 0.07 ns of hold slack at the fast view.

3.9 Power of the stock clock tree
---------------------------------

The stock tree built of clkbuf_16 drew 1.04 mW at the slow view and
1.52 mW at the fast view over one calibration at 915 MHz, two thirds of
it in the tree. Over the 973 ns of a calibration that is 1.0 nJ at the
slow view, against 2.6 nJ for the rest of the circuit from en to lock.
The flow now offers the tree builder clkbuf_4 and clkbuf_8 only, which
drive the 43 sinks with positive slack, and the logic draws 0.85 and
1.25 mW (flow runs side by side on the same netlist and activity,
before the change and after it).

3.10 Lock window before cal_done
-------------------------------

cal_done used to rise with injection, on the code of the last step, so
nothing checked that the clock had locked. After the last step the
logic now turns injection on, waits 8 clocks and counts one more window
of 128 carrier cycles, and cal_done rises only when that window passes.
A window judged on its count alone (127 to 129) did not serve. With a
carrier between the model slicer's onset and its threshold (a
provisional 30 and 40 mV in the tt table), the slicer squared 95% of the
cycles, the logic's clock ran 5% slow, and the search aimed the tank at
that clock instead of at the carrier. The lock window then counted the
unlocked tank against the same slow clock, read 128, and cal_done rose
on code 21 with the tank drifting 20 cycles in 500 ns (logic testbench,
RTL, model tables with the provisional slicer figures).

The logic's clock edges fall on carrier edges even when some are
missed, so a locked tank shows the same phase at every one of them.
The window now also samples osc (the oscillator slicer's output, a new
input of the logic) and q1 at each clock edge, each through two flops,
and the tank passes only when at least one of the two held still over
the window. A tank that matches only the clock's average rate, or that
slips, moves both. q1 switches a prescaler delay after osc, so a locked
phase that sits inside one sampler's aperture still leaves the other
steady. The count keeps its window of one either way, because win's
rise and fall reach the oscillator's gate with different delays. A
lock window that fails sends the logic back to the check windows with
injection off. The logic grew from 219 to 255 cells, and cal_done now
rises about 180 ns after the clock locks (1175 ns after en at tt,
915 MHz and 100 mV, extracted, signoff sim wakeup at commit 3e93434).

3.11 Window left open by a lost carrier
---------------------------------------

With the tank's leak kept out of the logic's clock, a carrier lost
inside a window stops the clock with win high. The oscillator's count
runs on and saturates at 252 to 255, and the step kept its bit on it.
Worked out for ss, a 902 MHz carrier that returned then ended the
search near code 12 instead of code 8. A count of 64 or more in a check
window, or of 192 or more in a long one, is above that of any code at
any corner, so the logic now counts such a window again and decides
nothing on it. A gap too short to lift the count that far (under about
70 ns in a long window) can still move one step's decision, and the
lock window then decides whether the code serves. The logic testbench
sweeps the carrier's loss over the whole search, with a return 500 ns
later, at 902 and 928 MHz on the three tables (390 wake-ups), and one
30 ns gap in the first step.

3.12 Setup of the read registers
--------------------------------

With the lock window the phase at which a window closes depends on the
state, and the first routed logic missed setup at the slow view by
0.009 ns on the path from the phase counter through the compare with
close + 2 into the enable of the register discard (flow testbench, run
on the working tree of commit 96f7a3c). discard, again and restart now
load at every clock. Only the values loaded at the clock that ends
close + 2, when the count is static, are used, at close + 3, so the
sequence is unchanged and the compare left their paths. The flow then
closed with 0.042 ns of setup slack at the slow view and 0.114 ns of
hold slack at the fast view (flow testbench at commit 691d526). The
same run first reported the new input osc as a port without an input
delay, which the flow counts as a violation at each view. It is now
timed for setup as an input of clk and not for hold, since it reaches
only the first flop of a synchroniser.

3.13 Weak carrier calibrated on a wrong code
--------------------------------------------

A 12 mV carrier at ss ended the search on code 15 instead of code 7
and slipped 18 cycles in the hold window with cal_done high (make
weakest at the working tree of commit dc30222). That run was not
traced further. The carrier slicer of the time squared down to about
8 mV at ss (the model testbench's threshold term), so a 12 mV carrier
met it near its threshold with the tank's leak (5.2 mV peak) beside it,
and nothing checked the lock before cal_done. The carrier slicer's threshold
(28.9 mV at ss) now keeps such a carrier from clocking the logic at
all, and the lock window of section 3.10 keeps cal_done low on any
carrier that clocks the logic without locking it. The row
weak_carrier_false_lock repeats that wake-up at ss, and make weakest
now runs every level at every corner (datasheet section 6.3).

4. Oscillator and bank
======================

4.1 Bank range
--------------

With only the bank and the devices on the tank, the tank ran at 3.5 GHz,
so the parasitic capacitance is about 0.2 pF a side. A fixed MIM pair of
1.06 pF across the tank sets code 0 at 1035 MHz and code 31 at 805 MHz at
tt (lockrange testbench, tt), against a plan of 1034 and 796 MHz.

4.2 Lock range on the high side
-------------------------------

With the injection tail at 0.56 mA (0.7 times the oscillator tail), the
lockrange testbench at tt held lock 3.75% below the centre but only 3.0%
above it at the code for 902 MHz, on the edge of the specification's 3%.
Core runs with ideal bias currents at code 16 showed that a wider
injection pair (80 um) did not help, while a 0.7 mA tail held lock at
4.5% on both sides. The injection tail is now 35 times the 20 uA
reference, and the low side at the 902 MHz code reads 5.25% at tt.

4.3 Swing and duty at the slow crossing with low passives
---------------------------------------------------------

The core testbench, run outside sign-off at ss, 0 C and 1.62 V with low
resistors and capacitors, showed 465 mV per side at code 0 against the
450 mV limit, and a clk_out duty of 44.4%. The reference current goes as
1/R, so the tail carried 1.05 mA there, and low capacitance puts code 0
at 1098 MHz, where the tank's parallel resistance is about 26% higher
than at 979 MHz. The clkbuf_4 driver also reached only 1.54 V into 50 fF
at 1.1 GHz with a 221 ps rise against a 141 ps fall. The tail mirror is
now 36 times the reference instead of 40, and the driver is a clkbuf_8.
On copies of the cells these gave 147 to 406 mV per side and 49.8 to
51.1% duty at every corner and crossing, with the peak gate-source
voltage of the pair at 1.83 V at ff (core testbench and plain ngspice
runs at the crossings).

4.4 Start-up overshoot of the tail
----------------------------------

The reference's start-up kick ran its output current up to 4.5 times its
final value at tt (5.2 at ff) for about 10 ns, and then let it fall back
over about 30 ns, so the pair's peak gate-source voltage reached 1.83 V
at ff (CI run of 2a61a5f). Plain ngspice runs of the startup testbench,
by process corner only, showed that a longer current limiter alone
trades overshoot for settling time (l = 8 um: 2.0 times, 74 to 85 ns),
while a wider device ending the kick lets it stop sooner. The limiter is
now 4 um long and the device that ends the kick 4 um wide. The peak is
2.0 times the final current at tt, and the reference settles in 48.8,
65.3 and 36.8 ns at tt, ss and ff (signoff sim startup at commit
0a98f14). The core testbench at ff then gave a peak gate-source voltage
of 1.20 V instead of 1.83 V (signoff sim core, ff, same commit).

4.5 Bank of unit cells
----------------------

The bank's bits were rebuilt from one unit cell of two 4.95 um MIM
plates and one 6.25 um switch, repeated 2^k times for bit k. With the
dc devices of the unit (two pull-downs and two pull-ups) repeated in
every unit as well, the swing at code 0 fell from 290 to 91 mV per side
at tt (signoff sim core, tt). Each pull-up is a resistance in series
with its plate, and 31 of them in parallel load the tank heavily. The
dc devices are one set a bit again, shared by the bit's units, and the
swing is back at 290 mV. Code 0 now runs at 1030.1 MHz instead of
1034.9 MHz, because 16 small plates have more edge capacitance than one
large plate (signoff sim core, tt, commit 280e6f6).

4.6 Bank recentred for the extracted tank
-----------------------------------------

The first extracted core ran at 938 MHz at code 0 and 772 MHz at code 31
at tt, against 1030 and 804 MHz on the schematic (signoff sim core of
signoff/saulock_core.toml, tt, commit 3266bb0 with the core assembled).
The extraction puts 81 fF between tank_p and tank_n, about 73 fF from
each side to vss and about 50 fF from each side to bit 4's plates (signoff
extract of that layout). With the corners' spread of the schematic
crossings (code 0 from 975 to 1092 MHz), the code for 902 MHz would have
left the slow end at the fast crossings. The fixed plates went from
16.13 to 14 um, which moved code 0 to 1044 MHz, and then to 14.35 um,
which gives 1025 / 819 MHz at tt, 978 / 771 MHz at ss and 1077 / 872 MHz
at ff at codes 0 / 31 (signoff sim core of signoff/saulock_core.toml at
the three corners, extracted). Read against the crossings' spread, that
puts 928 MHz near code 5 at the slow crossing and 902 MHz near code 26 at
the fast ones. The project's rows code_928 and code_902 hold the
calibrated codes 3 codes inside each end at every sign-off corner, and
make crossings runs the calibration at the crossings (doc/crossings.rst).

5. Testbenches and simulation
=============================

5.1 Co-simulated logic run twice
--------------------------------

In batch mode ngspice runs a deck's .control block first and then the
analysis card again. A wake-up deck with both a .tran card and a run
command ran the co-simulated logic twice, and the second run failed
because a VVP simulation can be run only once. The first run's data was
good, but the warnings voided the run. The control block now ends with
quit.

5.2 Cost of a whole-circuit run
-------------------------------

The first whole-circuit run at tt and 915 MHz, with a 5 ps step ceiling,
took 15 minutes of CPU for 1.8 us. A 10 ps ceiling cut that to 11 minutes
and moved the wake-up time by 14 ns (991 to 1005 ns, both plain ngspice
runs of the same netlist). The run counts of the plan assumed 4 minutes a
run. The sleep testbench, with the logic as 160 kit cells at transistor
level, is slower still: 35 to 50 minutes for 720 ns. The clean-clone CI
run of commit 82d4489 took 73 minutes on 8 cores (444 CPU minutes),
against the plan's 30 minutes, and the sleep runs finished last.

5.3 Oscillator-core runs
------------------------

The lockrange and calibration commands run the core with the reference,
the disabled carrier slicer and the oscillator prescaler. One such run
costs about 10 s of CPU for each 100 ns at a 10 ps step ceiling, five
times the oscillator and bank alone, so free-running runs last 300 ns and
lock runs 400 ns, and the lock search resolves 0.75% (section 5.9).

5.4 Operating point of the stability testbench
----------------------------------------------

The stability testbench's operating point converged only after dynamic
gmin stepping had failed and true gmin stepping had been started. With
the options that turn gmin and source stepping off, ngspice fell back to
a transient operating point and the reference read 19.24 uA instead of
20.19 uA. Removing the four prescalers that the slicers drive let the
operating point converge directly at tt, ss and ff, with the same
figures to five digits at tt, because the prescalers load only the last
stage, outside the slicer loop. A post script now fails any run whose
log shows the transient fallback (signoff sim stability at commit
82ae6c9; the fallback was forced on a copy to check the script).

5.5 Sleep current lost in the carrier's reactive current
--------------------------------------------------------

The sleep figure moved with the step ceiling (0.074 to 0.058 uA at tt)
because it was not a leakage figure. Asleep, the carrier still reaches
the disabled slicer's gate and the injection gates, and its reactive
current through vdd is 38 uA peak to peak against a few nA of leakage.
The 100 ns window held 91.5 carrier periods, so the half period left over
alone gave tens of nA. Even over whole periods, an average of the sampled
current keeps a residual of that size at the steps that the simulator
takes asleep.

A sleep-only run at tt and 70 C, with en low throughout and the carrier
on, shows this against its operating point, which draws 5.16 nA. At the
default steps the average over whole periods read 6.5, -11.4 and -36 nA
in three windows. At a 10 ps ceiling it read 4.7 to 7.4 nA, at ten times
the cost. The testbench now integrates the charge drawn from vdd on an
ideal 1 pF capacitor through a current-controlled source, so that the
simulator's own integration cancels the reactive part, and reads it at
timepoints a whole number of carrier periods apart. In the same
sleep-only run this read 4.95 and 2.92 nA at the default steps, 6.20 and
1.05 nA at a reltol of 3e-3, and 5.72 and 5.84 nA at the 10 ps ceiling,
so the figure is good to about 4 nA. These runs were plain ngspice runs
of a copy of the testbench with en held low.
The testbench prints sleep_early_ua for the window before the last one,
to show that the current has settled.

The same run of the old testbench at ff read 0.106 uA over its 100 ns
window, and 0.059 and 0.045 uA over the two windows of whole periods.

5.6 Cost of the sleep testbench
-------------------------------

With the logic as 160 kit cells, the awake phase costs about 3.9 s of
CPU for each ns, thirteen times the whole-circuit deck with the logic
co-simulated, and asleep the 20 ps ceiling set the step. The old
testbench took 32 minutes at ff (signoff sim, one thread). A 1 ns
ceiling cut that to 27 minutes, and the same testbench at a reltol of
3e-3 to 16 minutes, with whole-period averages of 0.031 and 0.022 uA at
the default reltol and 0.035 and 0.036 uA at 3e-3. The awake phase only
has to take every block through its running state, so the testbench now
runs at a reltol of 3e-3 with the 1 ns ceiling, and keeps the plan's
300 ns awake and 400 ns asleep. It took 12.5, 10.1 and 16.0 minutes at
tt, ss and ff (signoff sim, one thread, three corners side by side).

The following table gives the charge-based figures of those runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - sleep_early_ua
     - sleep_ua
   * - tt, 70 C
     - 0.0226
     - 0.0169
   * - ss, 70 C
     - 0.0205
     - 0.0132
   * - ff, 70 C
     - 0.0497
     - 0.0456

The current still falls between the two windows, by more than the 4 nA
that the method can resolve, as the nodes left charged by the running
state leak away. Entered without a running phase, the circuit draws
5.16 nA at its sleep operating point at tt. The last window is taken as
the figure, and it is two orders of magnitude inside the specification's
2 uA.

5.7 Calibration run stopped early
---------------------------------

The calibration command ran the whole circuit for 1.25 us, though
cal_done rose at about 1 us. Its run was made to stop where cal_done
crossed half the supply, because the last bit is kept one logic clock
earlier.
At tt, 902 MHz, the command took 8.9 minutes instead of 10.2 and gave the
same code, window counts and errors (final code 14, +0.8292%), and at
928 MHz code 11 and +0.6168%, as before.

With the lock window cal_done rises some 180 ns after the last bit, so
the run now stops where inj_en crosses half the supply, when the search
has set its code. A lock window that failed would start a new search,
which this run does not see. The wake-up runs judge the lock window and
cal_done at every corner. At tt and 915 MHz with no mismatch the run
stopped at 994.4 ns on code 13 with the same windows and an error of
+0.1524% (signoff sim calibration at commit 1fd21e5, no samples).

5.8 Looser tolerance in every run
---------------------------------

The wake-up deck at tt and 915 MHz took 11.6 minutes of CPU at the
default reltol and 9.3 minutes at 3e-3, both run side by side with
signoff sim. Two clean-clone CI runs, of commit aa8eaa2 at the default
and of commit 186d03e at 3e-3, were then compared figure by figure. The
runs fell from 404 to 343 minutes in all, with the wake-up testbench
from 108 to 83 minutes and calibration from 150 to 114, while lockrange
saved only 4 of its 88 minutes.

Every row kept its margin. The figures that moved are those that rest on
a phase or a tie. The wake-up time moved by up to 28 ns (1011 to 984 ns
at ss and 902 MHz), as the step ceiling had moved it by 14 ns, because
the pull-in after cal_done starts from whatever phase the carrier and
the tank have there. The locked error stayed between 1e-7 and 3e-4%,
against 0.1%. At tt and 902 MHz the last window of the search counted
129 instead of 128, so bit 0 was kept and the error fell from +0.83% to
+0.10%. The energy moved by 1%, and the duty cycle, swing, peak
gate-source voltage, start-up time and every calibrated error of the
mismatch samples by less than 0.1%. Every run is now made at a reltol of
3e-3.

5.9 Lock range in one run a side
--------------------------------

The lockrange command ran a fresh 400 ns lock run for each trial of its
search, three a side at each of three codes. It now runs one a side,
with the carrier stepped outward from 3% to 5.25% in steps of 0.75%,
and the figure is the last step still locked before the first one lost.
The first step is a lone lock run of 400 ns from a free-running tank.
Each later step lasts 110 ns, and the mean frequency over 60 cycles from
30 ns after the step must match the carrier within 1e-4. Only when 3% is
lost does a second run step up from 0.75%. The stepped phase of the
carrier is a PWL source read by a behavioural sine, so the carrier has
no phase jump.

The command now simulates 5.9 us a corner instead of 8.7 us. At tt and
ff every step held on both sides at every code, as the search had found
(5.25%), and the command took 16.7 minutes at each corner with signoff
sim. In the CI run of commit 2a61a5f every corner held every step.
With a 50 mV carrier at tt, the low side at code 15 held at 0.75% and
lost lock at 1.5%, which shows that a lost step is seen. That run was
stopped after its first code.

5.10 Testbench minutes in CI
----------------------------

The table gives the minutes of single-thread runs of each testbench in
the clean-clone CI run of commit 1fd21e5 on 8 cores, in a fresh folder
with a copy of the shared documents and an empty HOME and nothing else
on the machine, as printed by ``scripts/bench_minutes.tcl``, beside
those of the clean-clone CI run of commit e943006. A run's wall time is
its CPU time, since each runs on one thread. Earlier runs are in the
history of this file.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs
     - CPU minutes
     - Longest run
     - CPU minutes, e943006
   * - calibration
     - 8
     - 47.9
     - 6.3
     - 41.2
   * - core
     - 3
     - 5.0
     - 1.8
     - 3.9
   * - flow
     - 1
     - 3.2
     - 3.2
     - 2.3
   * - lockrange
     - 3
     - 41.5
     - 14.3
     - 38.0
   * - logic
     - 1
     - 1.1
     - 1.1
     - 0.3
   * - lostcarrier
     - 3
     - 26.4
     - 9.1
     - -
   * - model
     - 3
     - 49.4
     - 17.1
     - 44.4
   * - nocarrier
     - 3
     - 25.0
     - 8.8
     - 17.5
   * - powerup
     - 1
     - 10.0
     - 10.0
     - 7.6
   * - prescaler
     - 3
     - 5.2
     - 1.8
     - 4.3
   * - sleep
     - 3
     - 29.5
     - 12.1
     - 23.3
   * - stability
     - 3
     - 0.0
     - 0.0
     - 0.0
   * - startup
     - 3
     - 0.1
     - 0.0
     - 0.1
   * - supply
     - 3
     - 1.2
     - 0.4
     - 1.0
   * - wakeup
     - 9
     - 84.8
     - 10.0
     - 66.9
   * - total
     - 
     - 330.5
     - 
     - 250.9

The whole CI run took 53 minutes, the spec check of
signoff/saulock.toml 43.1 minutes and its fault stage 346 s, within the
60 minutes, 360 testbench minutes and 25 minutes a run that were set
for the work on cal_done. The additions are the lostcarrier testbench
(three runs to 1.62 us), a wake-up at ss on a 12 mV carrier, the
nocarrier runs lengthened from 1.3 to 1.6 us, the lock window in every
wake-up, and the larger logic in the sleep testbench. The calibration
testbench now stops where injection turns on instead of at cal_done,
which keeps the lock window out of its eight runs (section 5.7). The
machine ran slower than in the run of e943006: the testbenches that
this change does not touch (lockrange, core, prescaler, powerup,
supply) took 62.9 minutes against 54.8, 15% more. The clean-clone CI
run of commit 181290d before the calibration cut, which overlapped the
last whole-circuit runs of make weakest for its first 20 minutes,
took 63 minutes and 398.0 testbench minutes, so these figures depend
on a quiet machine. Sign-off starts the project's rows after every
locked row, so the lostcarrier, weak-carrier, powerup and nocarrier
runs start last. On a machine with 2 cores the 330.5 minutes of runs
alone would take about 2.8 hours, above the 120 minutes of CI there.

5.11 Search for the edge of the lock range
------------------------------------------

A sweep in one run a side was tried in place of the stepped lockrange
run: the core locks to a carrier at its free-running centre for 300 ns,
the carrier moves to 4% in 50 ns and then outward at 0.008% a ns, and
the oscillator's phase against the carrier is read at each rising edge
of osc_clk. At tt, at the code for 915 MHz, above the centre, the phase
moved smoothly to 0.38 cycle at 7.4% and the oscillator slipped at
7.86% (first edge half a cycle from the centre phase). A quarter-cycle
rule, which is where Adler's equation loses lock, read 4.26%, so this
oscillator holds lock well past a 90 degree phase and only a slip marks
the edge. The run needs a stop soon after the slip to be affordable.
A detector that mixed the tank with the carrier and compared the
filtered vector with its value at the centre never fired, because the
filtered vector shrank to a fifth of its size while the phase was still
locked (cause not traced), so each run went on to 15% and cost about
6 minutes of CPU. With six such runs a corner the lockrange testbench
would take about 35 minutes a corner, so the stepped run to 5.25% was
kept, and the true edge stays open (signoff sim of a one-side copy of
the command at tt, commit be33867, two runs).

A second detector works. It mixes the oscillator slicer's output with
the carrier's sign and with its quadrature sign in the testbench (two
XOR products filtered over 5 ns). For square waves the pair lies on the
diamond \|I\| + \|Q\| = 1, where the phase in cycles is sgn(Q)(1 - I)/4,
whatever the amplitudes. The phase is held at 290 ns, and ngspice's stop
ends the run where the phase is 0.45 cycle away from it. In the runs
below \|I\| + \|Q\| stayed at 0.85 to 0.92 while locked, so the phase was
read steadily. All runs are on the extracted core at tt, at code 14
(centre 910.17 MHz), through signoff sim of copies of the command:

- A carrier swept at 0.01% a ns from 3% stopped at 8.89% below and
  7.42% above the centre. Swept at 0.0025% a ns from 6%, it stopped at
  7.87% and 6.41%. The sweep overshoots the edge by an amount that
  grows with its rate, because near the edge the phase takes tens of ns
  to slip, so a sweep slow enough for 0.25% would cost too much.
- A carrier stepped outward by 0.25% every 110 ns from 4.5% held at
  7.00% and slipped at 7.25% below the centre, and held at 6.25% and
  slipped at 6.50% above it, about 3 minutes of CPU a side.
- The same ladder with 330 ns steps from 6% below the centre again held
  at 7.00% and slipped at 7.25%, so a step of 110 ns is long enough.

The ladder ran first in a testbench of its own (lockedge) at the code
for 915 MHz on each side at every corner (corerun::edge), and printed the
last step held as lock_edge_low_pct and lock_edge_high_pct, which the
project reports as stretch rows. It is now part of the lockrange command
(section 5.14). The stepped lockrange run to 5.25% stays for the 3% row
at the three codes.

In the CI run of commit 9e73fd7 the ladder at ss below the centre held
every step to 15%, with \|I\| + \|Q\| down to 0.0003. Past the edge the
core beat faster than the 5 ns filter, the products averaged away, and
the phase read from the shrunken vector stayed within 0.25 cycle of the
held one. The run now also stops where \|I\| + \|Q\| falls below 0.5.
In the CI run of commit 88dbd27 it held at 7.25% and slipped at 7.5% at
ss below the centre, and the other corners gave the same steps as before:
7.00 / 6.25% at tt and 6.75 / 5.50% at ff, below / above.

5.12 Inner nets of the extracted core
-------------------------------------

sign-off maps a probe such as v(xdut.x1.n) onto the extracted netlist's
flat name (xdut.x1_n) only where the deck instantiates the extracted cell
at its own top level. The core testbench had the core inside the shared
set-up subcircuit, so its probe of the cross pair's tail failed on the
extracted core and voided the run (signoff sim core, tt). The shared
set-up now holds only the bias, drivers and loads, and each deck (core.sp
and the decks that corerun.tcl writes) places saulock_core at its top
level on the set-up's ports. The tail is named literally once a code,
because a name built from a loop variable is not mapped. The wake-up
testbench's figure of the carrier at the injection gate (inj_gate_mv)
probed a net two levels down inside saulock, which cannot be mapped, and
it is no longer printed.

5.13 Cost of the extracted core
-------------------------------

Magic's netlist of the core holds every finger as its own device: 246
transistors against about 90 in the schematic, and 290 wiring
capacitors. The core testbench took 4.9 minutes on it against 2.2
minutes on the schematic (signoff sim core at tt, two runs side by
side). scripts/merge_fingers.tcl writes that netlist again with each set
of identical parallel fingers as one instance with m and mult set to
their count (the kit scales mismatch with 1/sqrt(l*w*mult)) and leaves
out the 36 dummies whose terminals are all on one net. The bank's unit
switches stay one instance each. Every wiring capacitor is kept. The
merged netlist gave the same figures to the printed digits (1025.3 /
819.0 MHz, duty 50.70 to 51.01% at tt in signoff/saulock_core.toml;
1025.6 / 819.05 MHz, swing 312 / 217 mV and peak Vgs 1.167 V in
signoff/saulock.toml) in 2.1 minutes. make extracted builds it, and
both configurations name it as the core's extracted netlist, which
sign-off matches against the schematic.

5.14 One run for wake-up and calibration
----------------------------------------

The calibration testbench ran the whole circuit to cal_done at both band
edges at every corner, though the wake-up runs at the same conditions
calibrate on their way to lock. The wakeup testbench is now a command
(benches/wakeup.tcl) that runs the whole circuit through the hold
window, prints the wake-up figures with scripts/wakeup_post.tcl and the
code of every window of the search, and then runs the core at the
calibrated code and at the middle code with injection off, for the
calibration rows at the band edges. At 915 MHz it runs the core at the
calibrated code only: no row judges that figure there, but ``make
wakeup`` runs the command at 915 MHz alone, and signoff sim then judges
the band-edge calibration row at that carrier and exits non-zero on a
row that printed nothing (seen on a fresh clone, where the plot was not
drawn). The calibration testbench keeps only
the eight mismatch samples at 915 MHz. Both commands write their
whole-circuit deck through scripts/wholerun.tcl. At tt and 928 MHz the
command gave the figures of the two runs it replaces (code 11,
+0.1828% at the code, -3.087% at the middle code), with a wake-up of
984.5 ns against 978.1 ns. The whole-circuit run took 10.5 minutes and
each core run 1.0 minute (signoff sim, tt, with seven other runs on the
machine).

The lock-range edge ladder ran in its own command, whose rows are the
project's and so started after every locked row and set the end of CI.
The lockrange command now runs the two ladder runs after the stepped runs
at the code for 915 MHz and shares the runs that find the codes and that
centre. At tt it gave the same figures as the two commands before (5.25%
at every code and side, edge 7.00% below and 6.25% above) in 32.6
minutes (signoff sim, tt, with up to seven other runs on the machine).

The nocarrier testbench runs the whole circuit for 1.3 us with the
carrier source at 0 V. It took 8.3, 6.8 and 9.0 minutes at tt, ss and ff
(signoff sim, three corners side by side with four other runs). At ss
the leak is never squared and the logic stays in reset, which costs
less.

5.15 Matrix solver
------------------

The clean-clone CI run of commit 67381fd took 48 minutes,
over the 45 that the issue on operation without a carrier allows. The
sleep testbench had grown to 60.5 minutes of runs (23.2 at ff), since
the logic grew to 206 kit cells, and the nocarrier runs, whose rows are
the project's and so start after every locked row, began 37 to 38
minutes in and ended the run.

A 20 ps step ceiling in the whole-circuit decks, in place of 10 ps, was
tried first, in a scratch clone with signoff sim. It failed: ngspice
stopped with "time reversal ... in Icarus Shim VPI" in the nocarrier run
at tt and the wake-up run at ss and 902 MHz, because the co-simulated
logic cannot take the larger steps that the solver then rejects. The
nocarrier run at ff that did finish saved only a third. A 20 ps ceiling
in the sleep testbench, which runs the logic as kit cells and steps up to
1 ns, made it slower (2216 against 1032 s of analysis at tt), with 36,088
accepted steps against 6,867.

The accounting of ngspice (option acct) on the sleep testbench at tt
showed 50,043 Newton iterations over 6,867 accepted steps, with 532 s of
device evaluation and 324 s of matrix factoring in 996 s. The ngspice 45
on this machine is built with KLU, but the runs below show that it
factored with its older sparse solver when no option named one. The
first 40 ns of the same deck took 14.5 s with option klu and 32.4 s with
option sparse, with the same 319 steps and the same clk_out to seven
digits, and the first 200 ns of the nocarrier deck at tt took 38.9 s
with klu, 47.8 s with sparse and 45.0 s with neither, with the same
steps and the same supply current (plain ngspice runs, side by side).

Every run now uses KLU ([spice] options of both configurations). With
signoff sim at tt (five runs side by side, against eight in the CI run
of 67381fd), the sleep testbench took 477 s of analysis at tt and 571 s
at ff, against 1198 and 1379 s in that CI run, and gave 0.01867 and
0.04764 uA against 0.01864 and 0.04660 uA, inside the 4 nA that its
method resolves (section 5.6). The wake-up at tt and 928 MHz gave every
figure of the CI run to the printed digit (code 11, +0.1828%, wake-up
984.5 ns, locked error 5.816e-6%), in 581 s against 866 s; the core
testbench at tt gave the same swing, duty and peak gate-source voltage,
and the nocarrier run at ff the same leak and current within 0.1%, in
368 against 517 s.

5.16 Code table of the model
----------------------------

The model testbench first fitted its code table as 1/f^2 = a plus one
term a bit, from the core free-running at codes 0, 1, 2, 4, 8, 16 and
31. At tt that fit missed the measured frequency by +0.35% at code 13
and +0.22% at code 22, the two codes that it did not use, and by -0.29%
at code 0 itself. At ss the fitted table stepped by 1.75% from code 7
to code 8, so the model's sweep ended some channels a code high, at up
to +1.55% (signoff sim of the model testbench at tt, ss and ff, before
the change). The bank's bits add nearly equal capacitance, but the
frequency bows against it, so the fit now carries a term c (code/31)^2
as well. On the same measured frequencies the error at codes 13 and 22
fell to -0.11% and +0.03%.

The same runs showed the cost: 26 minutes a corner with seven other
runs on the machine, against 21 CPU minutes allowed. The carrier
slicer's own run (core, slicer on rf_in and two more slicers, 450 ns)
took 2.6 minutes on its own, so its two extra slicers moved into the run
at code 0, whose carrier source is now at 0 V, and the leak is read
there with the core set-up's carrier slicer disabled. Each code's run
now ends at 200 ns and counts 60 cycles from 120 ns, which read within
0.003% of 100 cycles from 150 ns at codes 0, 8 and 16 at tt.

5.17 Planted circuit fault of the model
---------------------------------------

The first fault tried for the model was a wrong ratio of the reference's
injection mirror: one of its four output units, and then four units of
0.42 um instead of 4 um. The lock term fell from 6.25% to 1.0% in both
cases (the edge ladder from 0.25% held at 1.0% and slipped at 1.25%, at
tt with the code for 915 MHz), which is still above the worst
calibration error of the sweep (0.71% at tt), so every channel locked
and the sweep could not catch either. The fault kept is the mirror's
four output units drawn onto iref_osc, as copied from the oscillator's
units without their drain renamed, which leaves the injection tail
without current.

5.18 Lock edge when the first step slips
----------------------------------------

The edge ladder steps the carrier outward from 4.5% after a 100 ns
ramp, and reports the step before the one in which the core slipped.
When the core slipped in the first step, it reported 4.25%, an offset
that the ramp only passed through and the core never held for a step.
This was found when the lock-range data of the datasheet were read
from the runs of make model-amplitudes at 100 mV, where the ladders of
tt and ss stopped 7 to 10 ns after the ramp reached 4.5%. A slip in the
first step now returns no edge, as a slip in the ramp already did, and
the model testbench then steps again from 0.25%. Rerun at 100 mV, the
edge above the centre at the code for 915 MHz is 4.0% at tt and 4.25%
at ss (held at 4.25%, slipped at 4.5%), and every channel of the sweep
still calibrates and locks (make model-amplitudes runs of tt and ss at
100 mV, working tree of commit dc30222 with the fix). No ladder of the
CI runs at 150 mV slipped in its first step, so their figures stand.

5.19 Energy from en to lock
---------------------------

The stretch row on energy asks for 2 nJ from en to lock, and the
circuit takes 2.60 nJ at tt and 915 MHz (clean-clone CI run of commit
aa25892), 1.44 mA on average over 1003 ns. The oscillator's tail and
the reference run for the whole calibration, and the five windows of
128 carrier cycles take 700 of those 1003 ns. Three changes were each
tried in a copy of the working tree of commit dc30222, with one
wake-up at tt and 915 MHz on the extracted core (signoff sim of the
wakeup testbench).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Energy
     - Wake-up
     - Code, error at the code
   * - Reference's oscillator output cut from four units to three
       (tail 0.54 instead of 0.72 mA)
     - 2.14 nJ
     - 963 ns
     - 13, +0.09%
   * - Windows of 64 carrier cycles (window 16 clk, centre count 64,
       first-step floor 48, carrier gap 5 against twice the check count)
     - 1.69 nJ
     - 652 ns
     - 15, -1.05%
   * - Both
     - 1.45 nJ
     - 647 ns
     - 13, +0.09%

The lower tail alone misses the goal. Halved windows meet it, because
the energy follows the time, but they halve the count's resolution to
1.6% a count, so the worst calibration error of the band sweep would
roughly double from 0.9%, and they cut the carrier test's margin
against the tank's own signal from 14 counts to 7 (section 3.6).
The lower tail would also take the tank's swing at code 31 at ss, 146 mV
at 0.72 mA, to about 110 mV if it scales with the tail current, below
the 120 mV of the project's swing row; that corner was not run. Neither change
was adopted in this issue, since each moves every whole-circuit row,
the model's sweep, the logic testbench's cases and the no-carrier rows,
and all of them would need to be run again. The row stays unmet, with
2.60 nJ as its best figure on the circuit as built, and the logic's own
switching adds 0.82 to 1.21 nJ to it (section 3.9).

5.20 Lock-range testbench in fewer runs
---------------------------------------

The lockrange testbench took 29.5 minutes at its longest corner in the
clean-clone CI run of commit aba2cc4, and the power-on rows had to be
paid for. At each corner it ran five free-running runs for the codes
and centres, a ladder of 3, 3.75, 4.5 and 5.25% from a starting tank on
each side of three codes (730 ns each), and at the code for 915 MHz an
edge search on each side that locked at the centre for 300 ns, ramped
to 4.5% and stepped by 0.25%. Two cuts were tried at tt, ss and ff
(signoff sim of the lockrange testbench, copies of the working tree).

The first ladder of 3% and 5.25% alone lost the 5.25% step on the high
side of the codes for 915 MHz at tt and ss and for 902 and 915 MHz at
ff, three of which the four-step ladder holds, because a jump of 2.25%
near the edge of the holding range does not settle within the step. It
was dropped.

The ladder now keeps its four steps, and its first step is measured
from 150 ns instead of 250 ns, as a free-running run is. At the code for
915 MHz the ladder and the edge search are one run on each side: the
detector holds the phase at 290 ns, inside the first step, and after
the ladder's last step the carrier steps on by 0.25% every 110 ns until
the core slips. Every ladder step at 902, 915 and 928 MHz held as in the
CI run of aba2cc4, but for the high side at ff, where 5.25% was not held
at the codes for 915 and 928 MHz (it had been missed at one code
before), so the row still reads 4.5% there. The edges read 7.00 / 6.25%
at tt, 7.25 / 6.50% at ss and 6.75 / 5.50% at ff against 7.00 / 6.25,
7.25 / 6.25 and 6.75 / 5.50% before, the ss step above the centre
moving one step up with the run that starts at 3%. The testbench took
21.7, 20.9 and 20.0 CPU minutes at tt, ss and ff in these runs, beside
seven other simulations. The model testbench's own edge search, for its
lock term, starts at 5% instead of 4.5% and held 6.5% at tt, as before.

5.21 Core runs with the prescaler's input stages alone
-----------------------------------------------------

The core set-up of every lockrange, model, calibration and wake-up core
run held a whole oscillator prescaler in clear as the load of osc_clk.
Held in clear, everything past its input delay is static, yet its 58
devices were evaluated at every 10 ps step, a quarter of the devices of
a core run. The input delay is now its own subcircuit
(cells/saulock_prescaler_input.spice), which the prescaler instantiates
where its devices stood, and the set-up places it alone. A free-running
run at tt and code 13 gave the same osc_clk edges to six digits and
took 33.9 s against 46.6 s, and 100 ns of the whole-circuit wake-up at
tt wrote the same waveform files, byte for byte, before and after the
split (plain ngspice runs).

Free-running frequencies are now read over 60 cycles from 120 ns in a
200 ns run, as the model testbench's code table already was, instead
of over 100 cycles from 150 ns in 300 ns. Far from the carrier the two
agree within 0.008% (codes 0, 13 and 31 at ss and ff with 915 MHz at
rf_in). Near it they differ by up to 0.06%: the lockrange centres at tt
moved from 899.26, 910.14 and 922.93 MHz to 899.70, 909.71 and
922.38 MHz. With injection off, the carrier at rf_in still pulls the
tank into a beat at the difference frequency, 2 to 6 MHz there, whose
period is longer than either window, so each reads a different part of
it. That is 40 times below the calibration-error limit, and every lock
range figure and both edges at every corner came out as in the
clean-clone CI run of commit 11d6081 (signoff sim of the lockrange
testbench at tt, ss and ff). A wake-up at 915 MHz no
longer ran the core for its calibration error, on the belief that no
row reads it there; that broke make wakeup (section 5.23).

The input stages first stood as a second subcircuit in the
prescaler's own file. The core testbench, a plain deck, then failed with
an unknown subcircuit, because sign-off gives a deck only the library
cells that it instantiates, and the core set-up no longer instantiates
the prescaler. The stages are now a library cell of their own file,
which sign-off also finds inside the prescaler.

Two other cuts were tried and dropped. ngspice's device bypass
(option bypass=1) ran a whole-circuit wake-up at tt 26% faster, but it
skips devices whose voltages move less than the tolerance of reltol
3e-3, several millivolts: the tank's 90% point moved from 27.2 to
29.4 ns, one window counted 128 instead of 127 and the search ended on
code 14 instead of 13, and in the sleep testbench it read 0.035 uA
against 0.018 uA. Kit buffers replaced by ideal sources in the core
set-up moved the free-running period by 0.03% and were kept (plain
ngspice runs at tt).

At tt the lockrange testbench took 780 s against 1101 s, the model
testbench 914 s against 1034 s and the core testbench 82 s, with every
figure of the core testbench and of the model testbench's whole-circuit
run unchanged (signoff sim, up to six runs side by side).

5.22 Records configuration without the carrier slicer's cell
------------------------------------------------------------

The first make modulation failed in all nine runs with an unknown
subcircuit, saulock_rf_slicer: the modulation testbench's cell list in
tests/records/saulock_records.toml was written before the carrier
slicer got its own cell, and sign-off gives a command only the cells
that it lists (section 5.21). The list now names the cell, and the nine
runs were made again (make modulation at commit 6e41b99).

5.23 make wakeup without its calibration error
----------------------------------------------

make wakeup in a fresh clone of commit f8ca328 with an empty HOME ran
the whole wake-up at tt and 915 MHz (lock, cal_done at 1175.35 ns, code
13) and then stopped with an error before drawing the plot. signoff sim
judges every row of the wakeup testbench at the one carrier that it is
given, so the band-edge calibration row cal_band was judged at 915 MHz,
found no cal_error_pct and made signoff sim exit non-zero. The command
had stopped printing that figure at 915 MHz in commit e943006, to save
the core run (section 5.21); by reading of the command, make wakeup
has failed at every commit since, though it was run at f8ca328 alone.
CI does not run make wakeup, and signoff run judges that row at the
band edges only. The command again runs the core at the calibrated
code after every wake-up, as section 5.14 describes, which adds one
core run to the wake-up at 915 MHz in CI. make wakeup then ended with
the plot in 12.8 minutes (fresh clone of commit 0b42424, empty HOME,
cal_error_pct +0.1524% at code 13). In the clean-clone CI runs of
f8ca328 and 0b42424, made one after the other on this machine with
nothing else running, the wakeup testbench took 101.9 and 116.6
minutes in nine runs, but every other testbench that runs a simulation
took longer in the second run too (calibration 56.2 and 63.3, model
58.4 and 65.8), so the core run's own cost cannot be read from them.
Both CI runs ended in SIGNOFF PASS for both configurations, in 61 and
66 minutes with 394.9 and 436.5 testbench minutes, against 53 minutes
and 330.5 for commit 1fd21e5 (section 5.10), which this change does
not explain.

6. Layout
=========

6.1 Bank
--------

The bank is a 7 by 5 array of the unit cell inside a ring of dummy
units, 197 by 116 um. Bit 4 takes the rim, bit 0 the centre and the four
inner corners are dummies, so that every bit's centroid is on the
array's centre, and columns alternate in orientation so that facing tank
strips belong to the same net. The tank nets run on metal4 and metal5
and reach the top edge as two 4 um metal4 pins 20 um apart. The
extraction gives 245 and 244 fF of wiring on tank_p and tank_n, of which
about 49 fF between them lies inside the fixed plates, and about 15 fF a
unit a side on the bit nets, which the schematic does not hold (signoff
extract of the bank as committed in be33867). That wiring lowers every
code's frequency and shrinks the step (section 4.6).

6.2 Oscillator slicer
---------------------

The 50 um feedback resistor could not be drawn as one device without
making the cell 56 um wide, and the generator's own fold extracted as
45.97 um, which the 1% size rule refuses. It is drawn as four straight
12.5 um legs joined in metal1, which the match merges back to 50 um. A
second GDS write in one Magic session loses the resistor's implant
layer, so the resistor then extracts as a generic poly resistor and LVS
fails. Each subcell is therefore written in its own Magic session
(make layout).

6.3 Oscillator
--------------

The oscillator cell (layout/saulock_osc.tcl) is 56 by 52 um. The cross
pair is one diffusion of 21 units of two 1.5 um fingers around a shared
drain, B A B A ... B, so XM1 has 20 fingers and XM2 22 (its 10% designed
imbalance), with a dummy at each end. The injection pair is 20 units of
two 2.5 um fingers, ABBA from each end towards the centre, with dummies.
The schematic's finger counts and junction areas were set to what is
drawn (no w or l changed); the core testbench at tt gave 1029.8 MHz,
288 / 284 mV and a peak Vgs of 1.15 V at code 0 on the schematic against
1030.1 MHz before (signoff sim core, tt). The tank pins sit 20 um apart
on the cell's centre line, as the bank's do.

6.4 Core assembly
-----------------

layout/saulock_core.tcl places the bank, the oscillator above it with the
tank pins abutting across a 6 um channel, the slicer turned so that its
input faces the tank, the kit's clkbuf_8 with its tap cell, and vdd and
vss rings on metal3, in 55,480 um2. It draws its three subcells again in
its own Magic session and writes one GDS. The core passed DRC and LVS at
the first run with the real oscillator (signoff run of
signoff/saulock_core.toml, drc and lvs). doc/saulock_core_layout.png
is drawn from the GDS of the clean-clone CI run of commit 71d89c7, with
the fixed plates recentred (section 4.6). The slicer and the driver sit
to the left of the bank, so the ring encloses empty area there; it was
not compacted.

6.5 Units after a cell script
-----------------------------

Each cell script saved Magic's units with ``[units]`` and set them back
at its end. The query answers with two words ("microns noprint"), which
``units`` does not take back as one argument, so the units stayed as the
script had set them. It came to light when the shared helpers of
layout/draw.tcl worked in internal units inside the slicer's script,
which works in microns: the slicer's cell came out 200 times too large
in its bounding box, though not in its shapes. The helpers and the cell
scripts now keep only the first word (draw::enter, draw::leave and
draw::internal), and the bank, oscillator and slicer GDS are the same as
before the shared helpers, compared shape by shape with KLayout.

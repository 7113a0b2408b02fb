.. ----------------------------------------------------------------------
.. noise.rst  slicer noise and added jitter, estimated with .noise
.. ----------------------------------------------------------------------

====================
saulock slicer noise
====================

Each slicer is an AC-coupled inverter chain whose first stage is
self-biased at its trip point by a poly feedback resistor. The carrier
slicer squares rf_in behind 300 ohm and clocks the calibration count.
The logic turns it off when injection starts. The oscillator slicer
squares one side of the tank and drives the clock driver, so it is the
slicer whose jitter reaches clk_out. The figures below are an estimate
from the small-signal noise analysis of ngspice (.noise), not from a
transient noise run.

1. Testbench
============

The testbench ``benches/noise.sp`` holds each slicer with its output at
half the supply, as at a crossing. A DC source in series with the
feedback resistor is searched for that point, because the self-bias
alone leaves the three full-swing stages at a rail. In the oscillator
slicer the gate of the first stage then sits within 0.5 mV of its
self-bias point at every corner. The carrier slicer's second stage trips
above its first stage's bias, so its crossing is found with the first
stage's output about 0.17 V above that bias at tt, which is where a
carrier at the slicer's threshold crosses. The carrier slicer is driven through 300 ohm, whose noise is
included. The oscillator slicer is driven by an ideal source at the tank
side and loaded with 20 fF for the clock driver.

.noise runs from 1 MHz to 10 GHz at 40 points a decade. The noise is
read at the second stage, the last one that stays linear through the
crossing, and referred to the input through the gain at 915 MHz, so the
rms and the densities are the noise that the crossing at 915 MHz sees.
The full-swing stages switch on the edge of the second stage and carry
its timing on. The added jitter is the input-referred rms divided by the
input's slope at the crossing, 2 pi f A with f = 915 MHz. A is 150 mV
peak for the carrier slicer. For the oscillator slicer it is 217 mV, the
smaller of the swings of the tank per side at tt (code 31, against
312 mV at code 0, from the core testbench), and it is used at every
corner.

``make noise`` runs the testbench at the sign-off corners tt, ss and ff,
one after another on one thread, with
``signoff sim tests/records/saulock_records.toml noise --corner CORNER --out build/noise/CORNER -j 1``.
The configuration includes the sign-off one, which supplies the models
of each corner, and adds this testbench. The target is not part of CI,
and it fails when a run fails or a figure is missing.

2. Results
==========

The table gives the figures of ``make noise`` at the working tree of
commit 1b801b4 (carrier slicer saulock_rf_slicer), with the noise
referred to the input as in section 1. The oscillator slicer's figures
are those of commit dc30222 to the digit shown.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Carrier slicer, gain to the second stage at 915 MHz (dB)
     - 34.4
     - 33.1
     - 32.0
   * - Carrier slicer, noise from 1 MHz to 10 GHz (uV rms)
     - 345
     - 501
     - 355
   * - Carrier slicer, density at 1 MHz (nV/rtHz)
     - 11.6
     - 15.0
     - 13.6
   * - Carrier slicer, density at 100 MHz (nV/rtHz)
     - 10.2
     - 16.6
     - 10.0
   * - Carrier slicer, part of the feedback resistor (uV rms)
     - 135
     - 182
     - 146
   * - Carrier slicer, added jitter at 150 mV (fs rms)
     - 400
     - 580
     - 412
   * - Oscillator slicer, gain to the second stage at 915 MHz (dB)
     - 36.9
     - 35.5
     - 34.7
   * - Oscillator slicer, noise from 1 MHz to 10 GHz (uV rms)
     - 295
     - 426
     - 298
   * - Oscillator slicer, density at 1 MHz (nV/rtHz)
     - 6.7
     - 9.7
     - 7.1
   * - Oscillator slicer, density at 100 MHz (nV/rtHz)
     - 6.8
     - 12.1
     - 6.3
   * - Oscillator slicer, part of the feedback resistor (uV rms)
     - 103
     - 143
     - 108
   * - Oscillator slicer, added jitter at 217 mV (fs rms)
     - 236
     - 341
     - 239

The thermal noise of the poly feedback resistor appears among the noise
contributions at every corner, and the testbench gives no figures when
it does not. At tt it carries about 12% of the noise power. The tank
swings less at ss. The sign-off run of commit aa25892 measured 145.6 mV
at code 31 there, which would raise the oscillator slicer's jitter at ss
from 341 to about 510 fs.

3. What the estimate leaves out
===============================

.noise is a small-signal analysis about a DC operating point, so it does
not give the oscillator's phase noise. Once the clock is locked, its
phase follows the carrier inside the lock range, and the carrier's own
phase noise and the jitter added by the oscillator slicer dominate at
clk_out. The phase noise of the free-running tank is not estimated, nor
is the noise of the loss of the tank or of the clock driver. The jitter
is linearised at the crossing, and noise below 1 MHz, which appears as
wander, lies outside the band.

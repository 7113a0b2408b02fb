* ----------------------------------------------------------------------
* saulock_rf_slicer.spice  carrier slicer with a squaring threshold
* ----------------------------------------------------------------------

.subckt saulock_rf_slicer vdd vss en in out
X1 vdd vss en in stage1 stage1 out saulock_rf_slicer_open
.ends saulock_rf_slicer

* The slicer with its feedback resistor brought out at feedback, so that
* the loop bench can break the loop while the operating point holds.
.subckt saulock_rf_slicer_open vdd vss en in feedback stage1 out

* ----------------------------------------------------------------------
* Coupling and self-bias
* ----------------------------------------------------------------------

* The input network is that of saulock_slicer, so the load on rf_in, the
* tank's leak onto it and the lock range stay as they were.
XCC  in gate sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6                         $ 120 fF, 18 times the first-stage gate
XRF  gate feedback vss sky130_fd_pr__res_high_po_0p35 l=50                 $ 51 kohm, bias settles in a few ns

* ----------------------------------------------------------------------
* First stage, self-biased at its trip point
* ----------------------------------------------------------------------

XMP1 stage1 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58    $ twice the nfet for a mid-rail trip
XMN1 stage1 gate foot1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 75 uA at tt, gain 7 at 915 MHz
XMF1 foot1 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                $ drops 20 mV at tt

* ----------------------------------------------------------------------
* Second stage, trip set above the first stage's bias
* ----------------------------------------------------------------------

* The second stage trips well above the first stage's bias, so it
* toggles only once the first stage swings that far up, which takes
* 28 to 55 mV peak at rf_in. The tank's leak (under 14 mV peak) never
* gets there. The second stage rests high, as it is clamped asleep, so
* the slicer makes no edge at all while its bias settles after en.
XMP2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=4.18 ps=4.18   $ strong, sets the trip offset
XMN2 stage2 stage1 foot2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak and long, less current at rest
XMF2 foot2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ twice the nfet, no drop

* ----------------------------------------------------------------------
* Full-swing stages
* ----------------------------------------------------------------------

XMP3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ high trip takes short stage2 pulses
XMN3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ high trip takes short stage2 pulses
XMP4 stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ fanout of three
XMN4 stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ fanout of three
XMP5 out stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 ad=1.508 as=1.508 pd=10.98 ps=10.98        $ equal edges into 25 fF
XMN5 out stage4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ 25 fF of prescaler and wire

* ----------------------------------------------------------------------
* Clamps while en is low
* ----------------------------------------------------------------------

XMC1 gate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ long and weak, light load on rf_in
XMC2 stage1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, holds leakage only
XMC3 stage2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, holds leakage only

.ends saulock_rf_slicer_open

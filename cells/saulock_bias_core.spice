* ----------------------------------------------------------------------
* saulock_bias_core.spice  beta-multiplier reference, loop open
* ----------------------------------------------------------------------

* The loop runs from ngate back to the degenerated devices' gates, which
* come out as mirror_gate so that the loop-gain testbench can open it.
* saulock_bias closes it.
.subckt saulock_bias_core vdd vss en iref_osc iref_inj ngate mirror_gate

* enable inverter
XMI1 sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
XMI2 sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the n width for a mid-rail trip

* core, K = 8
* The core runs near weak inversion, where its current goes as T/R rather
* than 1/(mobility R^2). That keeps the corner spread near 0.8x to 1.3x.
XM1  ngate ngate vss   vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit, near weak inversion at 5 uA
XM2A pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XM2B pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XM2C pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XM2D pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XM2E pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XM2F pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XM2G pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XM2H pgate mirror_gate degen vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight units of XM1
XR1  degen vss vss sky130_fd_pr__res_high_po_0p69 l=34 $ about 16.5 kohm, sets 5 uA a branch at tt
XM3  ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, small gate area for a fast start
XM4  pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, as XM3

* outputs, four units each
XM5A iref_osc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4
XM5B iref_osc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4
XM5C iref_osc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4
XM5D iref_osc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4
XM6A iref_inj pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4
XM6B iref_inj pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4
XM6C iref_inj pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4
XM6D iref_inj pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM4

* sleep clamps
XM7 pgate en    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no current
XM8 ngate sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no current

* start-up
* The kick node is charged while asleep, and also whenever ngate is low,
* and pulls pgate down while en is high until ngate rises. The core thus
* starts from an en edge and from any later zero-current state, such as
* a supply ramp with en already high. XM13 stays on while the core runs
* and is overpowered by XM10, which costs a small current only awake.
XM9  kick      en    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charges a few fF
XM13 kick      ngate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak against XM10 once ngate rises
XM10 kick      ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the kick as ngate starts to rise
XM11 pgate     en    kick_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cuts the kick while asleep
XM12 kick_tail kick  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a weak kick that overshoots the final current about twice, not four times

.ends saulock_bias_core

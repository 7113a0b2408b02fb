* ----------------------------------------------------------------------
* saulock_prescaler.spice  gated two-stage TSPC divide-by-four counter
* ----------------------------------------------------------------------

* Every pfet that is off with the full supply across it while en is low
* is drawn at l=0.18, because at l=0.15 the ff, 70 C leakage is 25 times
* higher.
.subckt saulock_prescaler vdd vss en in win clr q1 q2

* ----------------------------------------------------------------------
* Clear and enable
* ----------------------------------------------------------------------

XMNK  clr_n clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ static, minimum
XMPK  clr_n clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ static, minimum
XMKN1 clear clr_n clear_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ static, minimum
XMKN2 clear_stack en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ static, minimum
XMKP1 clear clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ static, minimum
XMKP2 clear en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ static, minimum
XMNR  run clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ static, minimum
XMPR  run clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ static, minimum

* ----------------------------------------------------------------------
* Input delay
* ----------------------------------------------------------------------

* The gate latch closes on in_n, three inverters after in, so that its
* path from win matches the path from in. A window edge then decides
* for the input pulse whose rising edge it meets at the pins, to within
* 25 ps.
xinput vdd vss in in_n in_d saulock_prescaler_input

* ----------------------------------------------------------------------
* Window gate
* ----------------------------------------------------------------------

* pass follows win while in is low and holds while in is high, so
* clock1 only ever carries whole input pulses. With win low clock1 stays
* high, the phase in which the first stage drives state1.
XMNW  win_n win vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86               $ fast win path into the latch
XMPW  win_n win vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.3654 as=0.3654 pd=3.1 ps=3.1                 $ fast win path into the latch
XMGP1 pass_up win_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ stacked, pass within 60 ps of win_n
XMGP2 pass in_d pass_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ stacked, pass within 60 ps of win_n
XMGN2 pass in_n pass_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ stacked, pass within 60 ps of win_n
XMGN1 pass_down win_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ stacked, pass within 60 ps of win_n
XMNH  pass_n pass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ keeper, minimum
XMPH  pass_n pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ keeper, minimum
XMHP1 hold_up pass_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ keeper, minimum
XMHP2 pass in_n hold_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ keeper, minimum
XMHN2 pass in_d hold_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ keeper, minimum
XMHN1 hold_down pass_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ keeper, minimum
XMCN1 clock1 in_d clock1_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1    $ three-high stack, four clock gates
XMCN2 clock1_stack1 pass clock1_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack, four clock gates
XMCN3 clock1_stack2 run vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1         $ three-high stack, four clock gates
XMCP1 clock1 in_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1               $ rising edge is the count edge
XMCP2 clock1 pass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ switches only with in low
XMCP3 clock1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ static, minimum

* ----------------------------------------------------------------------
* First stage, toggles on each rising edge of clock1
* ----------------------------------------------------------------------

XMA11 sample1_stack state1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 1.2 GHz at ss
XMA12 sample1 clock1 sample1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.2 GHz at ss
XMA13 sample1 state1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ single device, minimum
XMB11 charge1 clock1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ precharge within half a period
XMB12 charge1 sample1 charge1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.2 GHz at ss
XMB13 charge1_stack clock1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 1.2 GHz at ss
XMS11 state1 charge1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ 1.2 GHz at ss
XMS12 state1 clock1 state1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 1.2 GHz at ss
XMS13 state1_stack charge1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ 1.2 GHz at ss

* While the stage rests with clock1 high and state1 low, charge1 would
* float high and sag through the evaluating stack within a microsecond
* at ff, 70 C. This weak pull-up holds it.
XMW1  charge1 state1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ long, yields to the evaluating stack
XMX1  charge1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ meets no pull-up with clock1 high
XMNQ1 q1 state1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ 5 fF and one inverter
XMPQ1 q1 state1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ 5 fF and one inverter
XMNE2 clock2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ five gates at 600 MHz
XMPE2 clock2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ five gates at 600 MHz

* ----------------------------------------------------------------------
* Second stage, toggles on each falling edge of q1
* ----------------------------------------------------------------------

XMA21 sample2_stack state2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ as the first stage
XMA22 sample2 clock2 sample2_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first stage
XMA23 sample2 state2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ as the first stage
XMB21 charge2 clock2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ as the first stage
XMB22 charge2 sample2 charge2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first stage
XMB23 charge2_stack clock2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ as the first stage
XMS21 state2 charge2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ as the first stage
XMS22 state2 clock2 state2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the first stage
XMS23 state2_stack charge2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ as the first stage
XMW2  charge2 state2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ as the first stage
XMX2  charge2 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ clock2 is high in clear
XMNQ2 q2 state2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ 5 fF of wire
XMPQ2 q2 state2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ 5 fF of wire

* q1 can stop at either level, so clock2 can stop low, where state2
* would float. This clocked keeper holds it in that phase only.
XMRP1 keep_up q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum, leakage only
XMRP2 state2 clock2 keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum, leakage only
XMRN2 state2 q1 keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ minimum, leakage only
XMRN1 keep_down q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum, leakage only

.ends saulock_prescaler

* ----------------------------------------------------------------------
* saulock_osc.spice  cross-coupled LC core with injection pair
* ----------------------------------------------------------------------

.subckt saulock_osc vdd vss tank_p tank_n rf iref_osc iref_inj osc_en inj_en

* cross-coupled pair
XM1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.35 pd=35.8 ps=35.8  $ gm 5 mS at 0.4 mA, twice the tank loss
XM2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8 w=33 l=0.15 nf=22 ad=4.79 as=5.22 pd=39.38 ps=42.96  $ 10% wider, designed start imbalance

* oscillator tail
XM3 iref_osc iref_osc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror input, 20 uA
XM4 tail iref_osc vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=16 ad=10.4 as=11.8 pd=81.3 ps=90.3 $ x36, 0.72 mA centres the swing window
XM5 iref_osc osc_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail gate clamp in sleep

* injection pair
XM6 tank_p inj_p inj_tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.98 pd=55.8 ps=61.38 $ 70 mV overdrive at 0.28 mA
XM7 tank_n inj_n inj_tail vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.25 pd=55.8 ps=55.8 $ matches XM6

* injection tail and its switch
XM8 iref_inj iref_inj vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ mirror input, 20 uA
XM9 inj_tail inj_gate vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=77.2 ps=87.2 $ x35, 0.7 mA for 4.5% of lock range
XM10 iref_inj inj_en inj_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pass gate, small charge
XM11 iref_inj inj_off inj_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, small charge
XM12 inj_gate inj_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail gate clamp when off

* enable inverters
XM13 osc_off osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM14 osc_off osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XM15 inj_off inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XM16 inj_off inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum

* injection gate bias and coupling
XR1 vdd inj_p vss sky130_fd_pr__res_high_po_0p35 l=20    $ 19 kohm, far above the gate's reactance
XR2 vdd inj_n vss sky130_fd_pr__res_high_po_0p35 l=20    $ matches XR1
XC1 rf inj_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22         $ 1 pF, ten times the gate load
XC2 inj_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22        $ holds the reference gate at ac ground
.ends saulock_osc

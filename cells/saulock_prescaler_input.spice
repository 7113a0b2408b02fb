* ----------------------------------------------------------------------
* saulock_prescaler_input.spice  input delay of the prescaler
* ----------------------------------------------------------------------

* The core's testbench set-up loads osc_clk with these stages alone,
* since the rest of a prescaler held in clear is static.
.subckt saulock_prescaler_input vdd vss in in_n in_d
XMND1 delay1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum load on the slicer
XMPD1 delay1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ minimum load on the slicer
XMND2 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ delay stage
XMPD2 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ delay stage
XMNI  in_n delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ drives four gates
XMPI  in_n delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ drives four gates
XMNJ  in_d in_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ drives the clock gate and latch
XMPJ  in_d in_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94               $ drives the clock gate and latch
.ends saulock_prescaler_input

* ----------------------------------------------------------------------
* saulock_por.spice  power-on reset from a supply detector
* ----------------------------------------------------------------------

* The detector stack conducts once the supply passes one pfet and one
* nfet gate drop, near 1.3 V at tt. Its foot switch opens and the latch
* closes as the reset ends, so nothing but leakage flows once settled.
.subckt saulock_por vdd vss por_n

* supply detector
XMD  sense sense vdd   vdd sky130_fd_pr__pfet_01v8 w=2    l=1   nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ one pfet drop, wide for a release near 1.3 V
XMS  sense sense foot  vss sky130_fd_pr__nfet_01v8 w=1    l=1   nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ one nfet drop, long to match XMN1
XME  foot  por   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the stack once released
XMH  sense por   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, holds sense at vdd once released

* supply low, active high
XMN1 low   sense vss   vss sky130_fd_pr__nfet_01v8 w=2    l=1   nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice XMS, mirrors the stack current
XMP1 low   sense vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the trip current

* hold timer
XMT  timer low   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, charges XCT for the hold after a fast ramp
XMR  timer low   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the timer while the supply is low
XCT  timer vss sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ about 85 fF, 45 ns hold at tt

* reset, active high
XMN3 por   timer vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ strong, trips early on the timer ramp
XMP3 por   timer vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage

* output
XMN4 por_n por   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage
XMP4 por_n por   vdd   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ sub-ns rise into the gate and the logic's reset

.ends saulock_por

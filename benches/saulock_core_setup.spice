* ----------------------------------------------------------------------
* saulock_core_setup.spice  the core's bias, loads and drivers
* ----------------------------------------------------------------------

* Bias, core, the disabled carrier slicer on rf_in and the oscillator
* prescaler's input stages as the load of osc_clk. The code and inj_en
* arrive through kit buffers as they do from the logic, and the carrier
* drives rf_in through 300 ohm. The core itself is not in here: each
* deck places it at its own top level on the ports below, where sign-off
* maps the core's inner nets onto its extracted netlist.
.subckt saulock_core_setup vdd carrier code4_drive code3_drive code2_drive code1_drive code0_drive inj_drive
+ tank_p tank_n rf_in iref_osc iref_inj en inj_en code4 code3 code2 code1 code0 osc_clk clk_out
ven    en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
xen    en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xcode4 code4_drive 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode3 code3_drive 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode2 code2_drive 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode1 code1_drive 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode0 code0_drive 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xinj   inj_drive 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2

xbias vdd 0 en iref_osc iref_inj saulock_bias
xind  tank_p tank_n vdd saulock_inductor

xrf_slicer vdd 0 0 rf_in rf_clk saulock_rf_slicer

* A prescaler held in clear is static past its input stages, so they
* alone load osc_clk, with the wire to the logic's phase sampler. The whole prescaler gave the same free-running
* period to six digits at tt and code 13, and took 37% longer.
xdivider   vdd 0 osc_clk divider_in_n divider_in_d saulock_prescaler_input
cwire_osc  osc_clk 0 5f
cload      clk_out 0 50f

rsrc  carrier rf_in 300
cwire rf_in 0 10f
.ends saulock_core_setup

* ----------------------------------------------------------------------
* saulock_core.spice  drawn core: oscillator, bank, slicer, driver
* ----------------------------------------------------------------------

.subckt saulock_core vdd vss tank_p tank_n rf iref_osc iref_inj osc_en inj_en
+ code4 code3 code2 code1 code0 osc_clk clk_out

xosc vdd vss tank_p tank_n rf iref_osc iref_inj osc_en inj_en saulock_osc
xbank vdd vss tank_p tank_n code4 code3 code2 code1 code0 saulock_bank
xslicer vdd vss osc_en tank_p osc_clk saulock_slicer

* clock driver into 50 fF
xdrive osc_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_8
.ends saulock_core

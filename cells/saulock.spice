* ----------------------------------------------------------------------
* saulock.spice  carrier-locked clock, whole circuit
* ----------------------------------------------------------------------

.subckt saulock vdd vss en rf_in ind_p ind_n clk_out cal_done

* power-on reset
* Every analog block is enabled by en and the reset together, so a supply
* that comes up with en already high still gives the blocks an enable
* edge once the reset ends.
xpor vdd vss por_n saulock_por
xen_gate en por_n vss vss vdd vdd en_on sky130_fd_sc_hd__and2_1

xbias vdd vss en_on iref_osc iref_inj saulock_bias
xcore vdd vss ind_p ind_n rf_in iref_osc iref_inj en_on inj_en
+ code4 code3 code2 code1 code0 osc_clk clk_out saulock_core

* carrier path
xrf_gate en_on rf_en vss vss vdd vdd rf_on sky130_fd_sc_hd__and2_1
xrf_slicer vdd vss rf_on rf_in rf_clk saulock_rf_slicer
xrf_divider vdd vss rf_on rf_clk vdd vss rf_half logic_clk saulock_prescaler

* oscillator count
xosc_divider vdd vss en_on osc_clk win clr q1 q2 saulock_prescaler

xlogic vdd vss logic_clk en por_n q1 q2 osc_clk code4 code3 code2 code1 code0
+ inj_en rf_en win clr cal_done saulock_logic

* wire estimates
Cw_rf rf_in vss 10f
Cw_en_on en_on vss 10f
Cw_por_n por_n vss 5f
Cw_logic_clk logic_clk vss 5f
Cw_q1 q1 vss 5f
Cw_q2 q2 vss 5f
Cw_osc_logic osc_clk vss 5f
.ends saulock

* ----------------------------------------------------------------------
* saulock_testbench.spice  supply, carrier, inductor and clock load
* ----------------------------------------------------------------------

* The supply is steady unless a testbench ramps it from supply_start
* times its value.
.param supply_start=1 supply_ramp=10n
vdd vdd 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
xen en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
.param carrier_start=0
vsrc carrier 0 sin(0 {vin} {fin} {carrier_start})
rsrc carrier rf_in 300

xdut vdd 0 en rf_in ind_p ind_n clk_out cal_done saulock
xind ind_p ind_n vdd saulock_inductor
cload clk_out 0 50f

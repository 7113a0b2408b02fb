* saulock wake-up with no carrier at rf_in
* ----------------------------------------------------------------------
* nocarrier.sp  cal_done and injection stay off with no carrier
* ----------------------------------------------------------------------

.param fin=915e6 vin=0

.include ../cells/saulock_bias.spice
.include ../cells/saulock_core.spice
.include ../cells/saulock.spice
.include ../cells/saulock_logic_cosim.spice
.include saulock_inductor.spice

* The carrier source stays in place at 0 V, so rf_in sees the usual
* 300 ohm and whatever the tank couples onto it.
.include saulock_testbench.spice
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})

.tran 10p 1.6u
.save v(cal_done) v(xdut.inj_en) v(rf_in) i(vdd)

* leak at rf_in once the tank runs, peak to peak
.meas tran leak_pp pp v(rf_in) from=200n to=1.6u
.meas tran leak_mv param='leak_pp*1e3'

* supply current with en high and no carrier
.meas tran search_avg avg i(vdd) from=300n to=1.6u
.meas tran search_ma param='-search_avg*1e3'

* outputs over the whole run, 1 when either ever crosses half the supply
.meas tran cal_done_peak max v(cal_done) from=0 to=1.6u
.meas tran inj_en_peak max v(xdut.inj_en) from=0 to=1.6u
.meas tran cal_done_high param='cal_done_peak > vdd/2 ? 1 : 0'
.meas tran inj_en_high param='inj_en_peak > vdd/2 ? 1 : 0'

.end

* saulock second wake-up after a short sleep
* ----------------------------------------------------------------------
* rewake.sp  calibration and lock again after en falls and rises
* ----------------------------------------------------------------------

.param fin=915e6 vin=0.15

.include ../cells/saulock_bias.spice
.include ../cells/saulock_core.spice
.include ../cells/saulock.spice
.include ../cells/saulock_logic_cosim.spice
.include saulock_inductor.spice

* The first calibration ends near 1.0 us at tt. en falls 200 ns later,
* stays low for 200 ns, and the second wake-up is judged from its rise.
.include saulock_testbench.spice
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd} 1.2u {vdd} 1.2001u 0 1.4u 0 1.4001u {vdd})

.tran 10p 3.2u
.save v(clk_out) v(carrier) v(en) i(vdd) v(cal_done) v(ind_p) v(ind_n) v(xdut.win)

.meas tran cal_done_time when v(cal_done)={vdd/2} rise=2
.meas tran cal_done_ns param='cal_done_time*1e9'

.control
run
wrdata wakeup.txt v(clk_out) v(carrier) v(en) i(vdd) v(ind_p,ind_n) v(xdut.win)
quit
.endc
.end

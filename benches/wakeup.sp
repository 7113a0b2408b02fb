* saulock wake-up, calibration and lock from a cold enable
* ----------------------------------------------------------------------
* wakeup.sp  whole circuit from enable to lock
* ----------------------------------------------------------------------

.param fin=915e6 vin=0.15

.include ../cells/saulock_bias.spice
.include ../cells/saulock_core.spice
.include ../cells/saulock.spice
.include ../cells/saulock_logic_cosim.spice
.include saulock_inductor.spice

.include saulock_testbench.spice
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd})

.tran 10p 1.8u
.save v(clk_out) v(carrier) v(en) i(vdd) v(cal_done) v(ind_p) v(ind_n)
+ v(xdut.win)

.meas tran cal_done_time when v(cal_done)={vdd/2} rise=1
.meas tran cal_done_ns param='cal_done_time*1e9'

.control
run
wrdata wakeup.txt v(clk_out) v(carrier) v(en) i(vdd) v(ind_p,ind_n) v(xdut.win)
quit
.endc
.end

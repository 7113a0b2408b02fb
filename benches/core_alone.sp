* saulock drawn core free-running at codes 0 and 31
* ----------------------------------------------------------------------
* core_alone.sp  clock duty of the core alone into 50 fF
* ----------------------------------------------------------------------

.include saulock_inductor.spice

.param vdd=1.8

* The core is fed by ideal 20 uA references and static codes, so that
* the figure belongs to the drawn core alone.
.subckt core_alone vdd code
ven    en_drive 0 pwl(0 0 5n 0 5.1n {vdd})
xen    en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
iosc   vdd iref_osc 20u
iinj   vdd iref_inj 20u
xcore  vdd 0 tank_p tank_n rf_in iref_osc iref_inj en 0
+      code code code code code osc_clk clk_out saulock_core
xind   tank_p tank_n vdd saulock_inductor
rrf    rf_in 0 300
cload  clk_out 0 50f
.ends core_alone

vdd   vdd 0 {vdd}
xat0  vdd 0   core_alone
xat31 vdd vdd core_alone

.tran 10p 300n

.control
save v(vdd) v(xat0.clk_out) v(xat31.clk_out)
run

* high time of the first and last of 50 cycles after 200 ns
meas tran supply find v(vdd) at=100n
let half = supply/2
foreach code 0 31
  meas tran rise_first{$code} when v(xat{$code}.clk_out)=$&half rise=1 td=200n
  let edge = rise_first{$code}
  meas tran fall_first{$code} when v(xat{$code}.clk_out)=$&half fall=1 td=$&edge
  meas tran rise_last{$code} when v(xat{$code}.clk_out)=$&half rise=51 td=200n
  let edge = rise_last{$code}
  meas tran fall_last{$code} when v(xat{$code}.clk_out)=$&half fall=1 td=$&edge
  let period = (rise_last{$code} - rise_first{$code})/50
  let high = (fall_first{$code} - rise_first{$code} + fall_last{$code} - rise_last{$code})/2
  let duty = 100*high/period
  let free = 1e-6/period
  echo free_code{$code}_mhz = $&free
  echo duty_pct = $&duty
  unlet period high duty free
end
quit
.endc

.end

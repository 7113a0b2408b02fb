* saulock sleep current after a running wake-up
* ----------------------------------------------------------------------
* sleep.sp  supply current asleep, entered from a running state
* ----------------------------------------------------------------------

.param fin=915e6 vin=0.15

.include ../cells/saulock_bias.spice
.include ../cells/saulock_core.spice
.include ../cells/saulock.spice
.include ../cells/saulock_logic_gates.spice
.include saulock_inductor.spice

.include saulock_testbench.spice
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd} 320n {vdd} 320.1n 0)

* The 1 ns ceiling lets the step grow asleep, where only the carrier
* moves. The run ends 1 ns after the last window, because a measure at the
* very last timepoint finds nothing.
.tran 20p 721n 0 1n
.save i(vdd) v(en) v(xdut.logic_clk) v(clk_out) v(charge)

* running before sleep, so that every block is entered from its active state
.meas tran awake_edges when v(xdut.logic_clk)={vdd/2} rise=10

* ----------------------------------------------------------------------
* Charge drawn from vdd asleep
* ----------------------------------------------------------------------

* The carrier still reaches the disabled blocks' gates, and its reactive
* current through vdd is some 20 uA peak against a few nA of leakage. An
* average of the sampled current keeps a residual of tens of nA, so the
* charge is integrated on 1 pF by the simulator's own integration and read
* at window ends a whole number of carrier periods apart, which the PWL
* corners below make timepoints. The early window shows settling.
.param window={floor(100e-9*fin)/fin}
.param late_end=720e-9 late_start={late_end-window} early_start={late_end-2*window}

fcharge 0 charge vdd 1
ccharge charge 0 1p
scharge charge 0 charge_reset 0 charge_switch
.model charge_switch sw vt={vdd/2} ron=1 roff=1e16
vcharge_reset charge_reset 0 pwl(0 {vdd} {early_start-2e-9} {vdd} {early_start-1.9e-9} 0)
vmark mark 0 pwl(0 0 {early_start} 0 {late_start} 1 {late_end} 0)
rmark mark 0 1k

.meas tran charge_early find v(charge) at={early_start}
.meas tran charge_middle find v(charge) at={late_start}
.meas tran charge_late find v(charge) at={late_end}
.meas tran sleep_early_ua param='-(charge_middle-charge_early)*1e-12/window*1e6'
.meas tran sleep_ua param='-(charge_late-charge_middle)*1e-12/window*1e6'
.end

* saulock reference and power-on reset on a rising supply
* ----------------------------------------------------------------------
* supply.sp  reference start-up and reset release on supply ramps
* ----------------------------------------------------------------------

.include ../cells/saulock_bias.spice

.param vdd=1.8

* ----------------------------------------------------------------------
* Fast ramp, 10 ns
* ----------------------------------------------------------------------

vfast    vdd_fast 0 pwl(0 0 10n {vdd})
xfast_en vdd_fast 0 0 vdd_fast vdd_fast en_fast sky130_fd_sc_hd__buf_2
xfast_por  vdd_fast 0 por_n_fast saulock_por
xfast_gate en_fast por_n_fast 0 0 vdd_fast vdd_fast en_on_fast sky130_fd_sc_hd__and2_1
cfast_por  por_n_fast 0 5f
xfast_bias vdd_fast 0 en_on_fast iref_osc_fast iref_inj_fast saulock_bias
vfast_osc  iref_osc_fast load_osc_fast 0
XLF1 load_osc_fast load_osc_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 iref_inj_fast iref_inj_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Slow ramp, 10 us
* ----------------------------------------------------------------------

vslow    vdd_slow 0 pwl(0 0 10u {vdd})
xslow_en vdd_slow 0 0 vdd_slow vdd_slow en_slow sky130_fd_sc_hd__buf_2
xslow_por  vdd_slow 0 por_n_slow saulock_por
xslow_gate en_slow por_n_slow 0 0 vdd_slow vdd_slow en_on_slow sky130_fd_sc_hd__and2_1
cslow_por  por_n_slow 0 5f
xslow_bias vdd_slow 0 en_on_slow iref_osc_slow iref_inj_slow saulock_bias
vslow_osc  iref_osc_slow load_osc_slow 0
XLS1 load_osc_slow load_osc_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS2 iref_inj_slow iref_inj_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vdd_fast) v(vdd_slow) v(por_n_fast) v(por_n_slow) i(vfast_osc) i(vslow_osc)
* Both supplies start from 0 V with every node discharged.
tran 0.2n 11u 0 0.2n uic

* Settling counts from the moment the supply reaches 0.99 of 1.62 V
* (1.6038 V), the least supply of the specification less 1%, so the ss
* corner's own 1.62 V end value is reached too.
let ready = 0.99*1.62
meas tran t_ready_fast when v(vdd_fast)=$&ready rise=1
meas tran t_ready_slow when v(vdd_slow)=$&ready rise=1

* final values and the last sample outside the 5% band
meas tran i_fast avg i(vfast_osc) from=10.6u to=11u
meas tran i_slow avg i(vslow_osc) from=10.6u to=11u
let t_last_fast = vecmax(time*(abs(i(vfast_osc)-i_fast) gt 0.05*abs(i_fast)))
let t_last_slow = vecmax(time*(abs(i(vslow_osc)-i_slow) gt 0.05*abs(i_slow)))

* a reference that never starts fails over the whole run
let t_end = time[length(time)-1]
if i_fast lt 1u
  let t_last_fast = t_end
end
if i_slow lt 1u
  let t_last_slow = t_end
end

* A reference already settled when the supply is ready counts as zero.
let ref_fast_ns = 1e9*(t_last_fast-t_ready_fast)
let ref_slow_ns = 1e9*(t_last_slow-t_ready_slow)
if ref_fast_ns lt 0
  let ref_fast_ns = 0
end
if ref_slow_ns lt 0
  let ref_slow_ns = 0
end

* Reset release is taken as the last sample with por_n below half the
* supply, from the vectors, so that a reset that never ends still prints
* figures (the end of the run) instead of voiding it with a failed measure.
let t_release_fast = vecmax(time*(v(por_n_fast) lt 0.5*v(vdd_fast)))
let t_release_slow = vecmax(time*(v(por_n_slow) lt 0.5*v(vdd_slow)))
let por_release_v = vecmax(v(vdd_slow)*(time le t_release_slow))
let por_hold_ns = 1e9*(t_release_fast-t_ready_fast)
let por_fast_released = v(por_n_fast)[length(time)-1] gt 0.9*v(vdd_fast)[length(time)-1]
let por_slow_released = v(por_n_slow)[length(time)-1] gt 0.9*v(vdd_slow)[length(time)-1]

echo ref_fast_ns = $&ref_fast_ns
echo ref_slow_ns = $&ref_slow_ns
echo por_fast_released = $&por_fast_released
echo por_slow_released = $&por_slow_released
echo por_release_v = $&por_release_v
echo por_hold_ns = $&por_hold_ns
.endc

.end

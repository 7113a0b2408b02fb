* saulock reference and slicer loop stability
* ----------------------------------------------------------------------
* stability.sp  reference loop gain and slicer phase margins
* ----------------------------------------------------------------------

vdd vdd 0 {vdd}
ven en  0 {vdd}

* ----------------------------------------------------------------------
* Reference: beta-multiplier loop with the oscillator's diode loads
* ----------------------------------------------------------------------

xloop vdd 0 en iref_osc iref_inj loop_out loop_in saulock_bias_core
vosc iref_osc load_osc 0
XL1 load_osc load_osc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 iref_inj iref_inj 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop opened at the degenerated devices' gates
lbreak loop_out loop_in 1e9
cbreak test loop_in 1
vtest  test 0 dc 0 ac 1

* The zero-current state is also a solution, so the operating point is
* steered to the running one and checked below.
.nodeset v(loop_out)=0.65 v(xloop.pgate)={vdd-1.15}

* ----------------------------------------------------------------------
* Slicers
* ----------------------------------------------------------------------

* Each slicer is opened at its feedback resistor twice, once with a
* series voltage probe and once with a shunt current probe, and the two
* return ratios are combined (Middlebrook's double injection), which
* keeps the loading on both sides of the break. The probes carry no DC,
* so the operating point is the closed loop's. A closed slicer of each
* kind runs beside them for comparison. The prescalers that the slicers
* drive are left out: their dynamic nodes kept the operating point from
* converging without gmin stepping, and they load only the last stage,
* outside the loop.

* ----------------------------------------------------------------------
* Carrier slicer: 300 ohm source
* ----------------------------------------------------------------------

rrfv    rf_v 0 300
xrfv    vdd 0 en rf_v rf_v_feedback rf_v_stage1 rf_v_out saulock_rf_slicer_open
vrfv    rf_v_feedback rf_v_stage1 dc 0 ac 1

rrfi    rf_i 0 300
xrfi    vdd 0 en rf_i rf_i_feedback rf_i_stage1 rf_i_out saulock_rf_slicer_open
vrfi    rf_i_stage1 rf_i_feedback dc 0
irfi    0 rf_i_feedback dc 0 ac 1

rrfc    rf_c 0 300
xrfc    vdd 0 en rf_c rf_c_out saulock_rf_slicer

* ----------------------------------------------------------------------
* Oscillator slicer: one tank side and 20 fF of driver
* ----------------------------------------------------------------------

* Half of the 20 nH differential inductor with the tank's capacitance,
* resonant near 915 MHz, and its parallel loss.
ltkv    vdd tank_v 10n
ctkv    vdd tank_v 3p
rtkv    vdd tank_v 600
xtkv    vdd 0 en tank_v tank_v_feedback tank_v_stage1 tank_v_out saulock_slicer_open
vtkv    tank_v_feedback tank_v_stage1 dc 0 ac 1
ctkv_ck tank_v_out 0 20f

ltki    vdd tank_i 10n
ctki    vdd tank_i 3p
rtki    vdd tank_i 600
xtki    vdd 0 en tank_i tank_i_feedback tank_i_stage1 tank_i_out saulock_slicer_open
vtki    tank_i_stage1 tank_i_feedback dc 0
itki    0 tank_i_feedback dc 0 ac 1
ctki_ck tank_i_out 0 20f

ltkc    vdd tank_c 10n
ctkc    vdd tank_c 3p
rtkc    vdd tank_c 600
xtkc    vdd 0 en tank_c tank_c_out saulock_slicer
ctkc_ck tank_c_out 0 20f

.control
op
let iref_ua = i(vosc)*1e6
echo iref_ua = $&iref_ua
ac dec 40 1k 1e11

* reference loop gain, peak over frequency
let loop_db = vdb(loop_out)-vdb(loop_in)
let ref_loop_db = vecmax(loop_db)

* a core found off would show no loop at all, so it fails the row
if op1.iref_ua lt 1
  let ref_loop_db = 99
end
echo ref_loop_db = $&ref_loop_db

* Return ratio from each probe, combined as T = (Tv Ti - 1)/(Tv + Ti + 2),
* and the margin at the first unity crossing. A loop whose gain never
* reaches 1 has a margin of 180 deg.
let rf_tv = -v(rf_v_stage1)/v(rf_v_feedback)
let rf_ti = -i(vrfi)/(i(vrfi) + 1)
let rf_gain = mag((rf_tv*rf_ti - 1)/(rf_tv + rf_ti + 2))
let rf_phase = 180/pi*cph((rf_tv*rf_ti - 1)/(rf_tv + rf_ti + 2))
let tank_tv = -v(tank_v_stage1)/v(tank_v_feedback)
let tank_ti = -i(vtki)/(i(vtki) + 1)
let tank_gain = mag((tank_tv*tank_ti - 1)/(tank_tv + tank_ti + 2))
let tank_phase = 180/pi*cph((tank_tv*tank_ti - 1)/(tank_tv + tank_ti + 2))

let rf_slicer_pm_deg = 180
if vecmax(rf_gain) ge 1
  meas ac rf_slicer_unity_hz when rf_gain=1 fall=1
  meas ac rf_slicer_phase_deg find rf_phase at=$&rf_slicer_unity_hz
  let rf_slicer_pm_deg = 180 + rf_slicer_phase_deg
end
let osc_slicer_pm_deg = 180
if vecmax(tank_gain) ge 1
  meas ac osc_slicer_unity_hz when tank_gain=1 fall=1
  meas ac osc_slicer_phase_deg find tank_phase at=$&osc_slicer_unity_hz
  let osc_slicer_pm_deg = 180 + osc_slicer_phase_deg
end
print rf_slicer_pm_deg osc_slicer_pm_deg
.endc
.end

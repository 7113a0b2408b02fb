* saulock slicer noise and added jitter
* ----------------------------------------------------------------------
* noise.sp  input-referred noise and jitter of both slicers
* ----------------------------------------------------------------------

vdd vdd 0 {vdd}
ven en  0 {vdd}

* ----------------------------------------------------------------------
* Slicers held at the trip point of the whole chain
* ----------------------------------------------------------------------

* The self-bias holds only the first two stages near their trip point,
* and the three full-swing stages then rest at a rail. A DC source in
* series with each feedback resistor is searched below for the output
* at half the supply, as at a crossing. It carries no current, so the
* feedback resistor still sets the loop and adds its noise.
* The carrier slicer's second stage trips well away from its first
* stage's bias (0.17 V at tt), so the search spans 0.5 V either side.

* Noise is read at the second stage, the last that stays linear through
* the crossing, and referred to the input through the gain at 915 MHz.
* The full-swing stages switch on its edge and pass its timing on. Read
* at the output instead, their gain at the trip point, far higher below
* 915 MHz than at it, would dominate the figure, at ss by two orders
* of magnitude.

* carrier slicer, 300 ohm source
vrf      rf_source 0 dc 0 ac 1
rrf      rf_source rf_in 300
xrf      vdd 0 en rf_in rf_feedback rf_stage1 rf_out saulock_rf_slicer_open
vrf_trip rf_feedback rf_stage1 dc 0

* The tank side is an ideal source at vdd. The tank's own noise is the
* oscillator's phase noise, which .noise cannot give.
vosc      osc_in vdd dc 0 ac 1
xosc      vdd 0 en osc_in osc_feedback osc_stage1 osc_out saulock_slicer_open
vosc_trip osc_feedback osc_stage1 dc 0
cosc      osc_out 0 20f

* closed slicers, for the self-bias point
rrf_closed   rf_closed 0 300
xrf_closed   vdd 0 en rf_closed rf_closed_out saulock_rf_slicer
xosc_closed  vdd 0 en vdd osc_closed_out saulock_slicer
cosc_closed  osc_closed_out 0 20f

.control
* KLU has no noise analysis, so the sign-off options' solver is replaced.
option sparse

* ----------------------------------------------------------------------
* Self-bias point
* ----------------------------------------------------------------------

op
let bias_rf = v(xrf_closed.x1.gate)
let bias_osc = v(xosc_closed.x1.gate)
set bias = ( "$&bias_rf" "$&bias_osc" )

* The oscillator slicer takes the tank's smaller swing, that of code 31
* at tt in the core testbench.
set slicers = ( rf osc )
set peaks   = ( 0.15 0.217 )
set carrier = 915e6

* ----------------------------------------------------------------------
* Each slicer
* ----------------------------------------------------------------------

foreach index 1 2
  set slicer = $slicers[$index]
  unset failed gain noise_uv resistor_uv jitter_fs

  * trip point, coarse then to 1 uV
  dc v{$slicer}_trip -0.5 0.5 1m
  let half = v(vdd)[0]/2
  meas dc {$slicer}_trip_coarse_v when v({$slicer}_out)=$&half
  let low = {$slicer}_trip_coarse_v - 1m
  let high = {$slicer}_trip_coarse_v + 1m
  dc v{$slicer}_trip $&low $&high 1u
  let half = v(vdd)[0]/2
  meas dc {$slicer}_trip_v when v({$slicer}_out)=$&half
  let trip = {$slicer}_trip_v
  alter v{$slicer}_trip dc = $&trip

  op
  let half = v(vdd)/2
  let output = v({$slicer}_out)
  let offset_uv = 1e6*(v(x{$slicer}.gate) - $bias[$index])
  echo $slicer slicer: output $&output V at the trip and gate $&offset_uv uV from its self-bias point
  if abs(output - half) gt 0.1*half
    echo error: the $slicer slicer output is $&output V and off its trip point
    set failed
  end

  ac lin 1 $carrier $carrier
  let gain = mag(v(x{$slicer}.stage2))
  set gain = "$&gain"

  noise v(x{$slicer}.stage2) v{$slicer} dec 40 1e6 1e10 1

  * rms over the band and the feedback resistor's part
  let noise_uv = 1e6*onoise_total/$gain
  let resistor_uv = 0
  let body = "onoise_total_r.x{$slicer}.xrf.x0.rbody"
  let head = "onoise_total_r.x{$slicer}.xrf.x0.rhead"
  let resistor_uv = 1e6*sqrt(body^2 + head^2)/$gain
  if resistor_uv le 0
    echo error: the $slicer slicer poly feedback resistor makes no noise
    set failed
  end
  let jitter_fs = 1e15*noise_uv/1e6/(2*pi*$carrier*$peaks[$index])
  set noise_uv = "$&noise_uv"
  set resistor_uv = "$&resistor_uv"
  set jitter_fs = "$&jitter_fs"

  * densities at 1 and 100 MHz
  setplot previous
  let points = length(frequency)
  let at_1mhz = abs(frequency/1e6 - 1) lt 1e-3
  let at_100mhz = abs(frequency/1e8 - 1) lt 1e-3
  let found = mean(at_1mhz + at_100mhz)*points
  if abs(found - 2) gt 0.5
    echo error: the noise grid misses 1 or 100 MHz
    set failed
  end
  let density_1mhz = 1e9*mean(onoise_spectrum*at_1mhz)*points/$gain
  let density_100mhz = 1e9*mean(onoise_spectrum*at_100mhz)*points/$gain
  let gain_db = 20*log10($gain)

  if $?failed
    echo error: no figures for the $slicer slicer
  else
    echo {$slicer}_slicer_gain_db = $&gain_db
    echo {$slicer}_slicer_noise_uv = $noise_uv
    echo {$slicer}_slicer_density_1mhz_nv = $&density_1mhz
    echo {$slicer}_slicer_density_100mhz_nv = $&density_100mhz
    echo {$slicer}_slicer_resistor_uv = $resistor_uv
    echo {$slicer}_slicer_jitter_fs = $jitter_fs
  end
end
.endc
.end

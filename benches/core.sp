* saulock oscillator core free-running at codes 0 and 31
* ----------------------------------------------------------------------
* core.sp  tank swing, duty and free-running frequency
* ----------------------------------------------------------------------

.include ../cells/saulock_bias.spice
.include ../cells/saulock_core.spice
.include saulock_inductor.spice
.include saulock_core_setup.spice

.param vdd=1.8 fin=915e6 vin=0.15

* ----------------------------------------------------------------------
* Supply and the two codes
* ----------------------------------------------------------------------

vdd   vdd 0 {vdd}
vsrc  carrier 0 sin(0 {vin} {fin})
xat0  vdd carrier 0 0 0 0 0 0 tank_p0 tank_n0 rf_in0 iref_osc0 iref_inj0 en0 inj_en0
+      c4_0 c3_0 c2_0 c1_0 c0_0 osc_clk0 clk_out0 saulock_core_setup
xcore0 vdd 0 tank_p0 tank_n0 rf_in0 iref_osc0 iref_inj0 en0 inj_en0
+      c4_0 c3_0 c2_0 c1_0 c0_0 osc_clk0 clk_out0 saulock_core
xat31 vdd carrier vdd vdd vdd vdd vdd 0 tank_p31 tank_n31 rf_in31 iref_osc31 iref_inj31 en31 inj_en31
+      c4_31 c3_31 c2_31 c1_31 c0_31 osc_clk31 clk_out31 saulock_core_setup
xcore31 vdd 0 tank_p31 tank_n31 rf_in31 iref_osc31 iref_inj31 en31 inj_en31
+      c4_31 c3_31 c2_31 c1_31 c0_31 osc_clk31 clk_out31 saulock_core

.tran 10p 300n

.control
save v(vdd)
+ v(tank_p0) v(tank_n0) v(xcore0.xosc.tail) v(clk_out0)
+ v(tank_p31) v(tank_n31) v(xcore31.xosc.tail) v(clk_out31)
run

* The tail nodes are named once each, literally, so that sign-off can map
* them onto the extracted core.
let tail0 = v(xcore0.xosc.tail)
let tail31 = v(xcore31.xosc.tail)

* sample pairs
meas tran supply find v(vdd) at=100n
let half = supply/2
let count = length(time)
let first = count - 3
let last = count - 2
let final = count - 1
let time_before = time[0,$&last]
let time_after = time[1,$&final]
let time_middle = time[1,$&last]

* ----------------------------------------------------------------------
* Each code
* ----------------------------------------------------------------------

let peak_vgs = 0
foreach code 0 31

  * last 50 clk_out cycles, found from a period taken after 200 ns
  meas tran code{$code}_end when v(clk_out{$code})=$&half rise=last
  meas tran code{$code}_early when v(clk_out{$code})=$&half rise=1 td=200n
  meas tran code{$code}_later when v(clk_out{$code})=$&half rise=11 td=200n
  let period = (code{$code}_later - code{$code}_early)/10
  let guess = code{$code}_end - 50.5*period
  meas tran code{$code}_start when v(clk_out{$code})=$&half rise=1 td=$&guess
  let span = code{$code}_end - code{$code}_start
  let free = 50/span/1e6
  echo free_code{$code}_mhz = $&free

  * duty from the interpolated crossings in that span
  let clock = v(clk_out{$code}) - half
  let before = clock[0,$&last]
  let after = clock[1,$&final]
  let rising = (before lt 0) and (after ge 0)
  let falling = (before ge 0) and (after lt 0)
  let slope = after - before + 1 - (rising or falling)
  let crossing = time_before - before*(time_after - time_before)/slope
  let inside = (crossing gt code{$code}_start - 1e-12) and (crossing lt code{$code}_end - 1e-12)
  let rises = mean(rising and inside)*length(inside)
  let falls = mean(falling and inside)*length(inside)
  let high = mean(crossing*(falling and inside) - crossing*(rising and inside))*length(inside)
  let duty = 100*high/span
  if (abs(rises - 50) gt 0.5) or (abs(falls - 50) gt 0.5)
    echo error: code $code duty span holds $&rises rising and $&falls falling edges, not 50
  end
  echo duty_code{$code}_pct = $&duty

  * swing, mean of the peaks of each side over 200 to 300 ns
  let cycles = mean(rising and (crossing gt 200e-9))*length(inside)
  let late = time_middle gt 200e-9
  let side = v(tank_p{$code}) - v(vdd)
  let middle = side[1,$&last]
  let peaks = (middle gt side[0,$&first]) and (middle ge side[2,$&final]) and (middle gt 0) and late
  let count_p = mean(peaks)*length(peaks)
  let swing_p = 1000*mean(middle*peaks)/mean(peaks)
  let side = v(tank_n{$code}) - v(vdd)
  let middle = side[1,$&last]
  let peaks = (middle gt side[0,$&first]) and (middle ge side[2,$&final]) and (middle gt 0) and late
  let count_n = mean(peaks)*length(peaks)
  let swing_n = 1000*mean(middle*peaks)/mean(peaks)
  if (abs(count_p - cycles) gt 1) or (abs(count_n - cycles) gt 1)
    echo error: code $code has $&count_p and $&count_n tank peaks in $&cycles cycles
  end
  echo swing_code{$code}_p_mv = $&swing_p
  echo swing_code{$code}_n_mv = $&swing_n

  * peak gate-source voltage over the whole run, start-up included
  let gate_p = vecmax(v(tank_p{$code}) - tail{$code})
  let gate_n = vecmax(v(tank_n{$code}) - tail{$code})
  let vgs = (gate_p gt gate_n)*gate_p + (gate_p le gate_n)*gate_n
  echo peak_vgs_code{$code}_v = $&vgs
  let peak_vgs = (vgs gt peak_vgs)*vgs + (vgs le peak_vgs)*peak_vgs

  * Drop the working vectors, so that a measure that fails for the next
  * code can never leave this code's figure in its place.
  unlet period guess span free clock before after rising falling slope crossing inside
  unlet rises falls high duty cycles late side middle peaks count_p count_n swing_p swing_n gate_p gate_n vgs
end
echo peak_vgs_v = $&peak_vgs

* Leave here, because in batch mode ngspice would run .tran once more
* after the control block.
quit
.endc

.end

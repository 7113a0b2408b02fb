# saulock

saulock is a carrier-locked clock for a battery-assisted UHF tag in SKY130. An NMOS cross-coupled LC oscillator is injection-locked to the reader's 902 to 928 MHz carrier and drives a full-swing CMOS clock at the carrier frequency into 50 fF. The tank's centre frequency moves far more over process than the lock range, so every wake-up starts with a successive-approximation calibration of a 5-bit MIM capacitor bank. The logic counts oscillator cycles in windows of 128 carrier cycles with injection off, keeps or drops one bank bit per window, then turns injection on and counts one more window, in which it checks that the clock has locked before it raises cal_done and turns the carrier slicer off. The supply is 1.62 to 1.98 V and the temperature range 0 to 70 C.

```
            +-----------+   iref_osc, iref_inj
  en ------>| bias      |---------------------------+
            +-----------+                           v
                                     +-----------------------------+
  rf_in --+------------------------->| osc: cross pair, tail,      |<== ind_p/ind_n (20 nH, Q = 10)
  (300 R) |                          |      injection pair         |
          |                          | bank: 5-bit MIM, nfet sw.   |
          |                          +-------------+---------------+
          |                                        | tank_p
          |   +--------------+            +--------v-------+
          +-->| slicer (rf)  |            | slicer (osc)   |-----> clk_out (50 fF)
              +------+-------+            +--------+-------+
                     |                             |
              +------v-------+            +--------v-------+
              | /2 /2 TSPC   |            | /2 /2 TSPC     |<-- win, clr
              +------+-------+            +---+----+---+---+
                     | clk = fc/4             q1   q2
              +------v----------------------------v----v----+
              | saulock_sar (SystemVerilog)                  |--> code[4:0], inj_en, rf_en, cal_done
              +----------------------------------------------+
```

## 1. Pins

The top-level subcircuit `saulock` in `cells/saulock.spice` has the pins below.

| Pin | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | Enable, active high. Low is sleep, and every rising edge starts a new calibration. With en already high, the end of the power-on reset starts one. |
| rf_in | input | Received carrier, 150 mV peak behind 300 ohm in the testbenches |
| ind_p, ind_n | inout | Ends of the centre-tapped tank inductor, whose tap is at vdd; every figure assumes no other capacitance at these pins |
| clk_out | output | Full-swing clock at the carrier frequency, into 50 fF |
| cal_done | output | High once a lock window has seen the clock locked to the carrier, until en falls |

## 2. Results

The figures below come from the `signoff run signoff/saulock.toml` that `.ci/run` made in a clean clone of commit 1fd21e5, with a copy of the shared documents beside it, an empty HOME and nothing else running on the machine. That CI run took 53 minutes on 8 cores, with 330.5 minutes of single-thread testbench runs and no run longer than 17.1 minutes (design notes 5.10), and both configurations ended in SIGNOFF PASS. Against the clean-clone CI run of commit e943006, before the carrier slicer's threshold and the lock window, the wake-up times moved by up to 23 ns (the worst, 1011 ns, as before), cal_done rises some 180 ns later, and the lock range, its edges, lock at 100 mV and every other row kept their margins. Every whole-circuit run (wakeup, calibration, powerup, nocarrier, lostcarrier and sleep) and the lockrange and core testbenches simulate the core as drawn and extracted (tagged "extracted core"), with the reference, the power-on reset, the carrier slicer, the prescalers and the logic's kit cells as schematics; the startup, supply, stability and prescaler testbenches hold no core and are schematics. sign-off itself labels every figure "on the schematic", because some block of each run has no layout. The real-number model is described in `doc/model.rst`. The rows still open are listed in `signoff/pending`, and the crossings of the ranges are in `doc/crossings.rst` (run before the logic's last two changes and the power-on reset, which they do not cover).

### 2.1 Typical corner

The table gives every row of the specification at the typical corner (tt, 1.8 V, 27 C), and the project's own rows below it.

| Row | Limit | Figure at tt | Source | Testbench |
| --- | --- | --- | --- | --- |
| Lock, period error over 64 cycles, 902 / 915 / 928 MHz | at most 0.1% | 4.9e-5 / 7.4e-5 / 6.9e-5 % | extracted core | wakeup |
| Cycle slips in the hold window | 0 | 0 at each carrier | extracted core | wakeup |
| Wake-up, enable to lock, 902 / 915 / 928 MHz | at most 1500 ns | 1000 / 997 / 985 ns | extracted core | wakeup |
| Clock duty cycle into 50 fF, 902 / 915 / 928 MHz | 45 to 55% | 50.2 / 50.1 / 50.1 % | extracted core | wakeup |
| Active current, locked, 1.8 V | at most 2.4 mA | 2.00 mA | extracted core | wakeup |
| Free-running error at the calibrated code, 902 / 928 MHz | within 2.5% | -0.26 / -0.61 % (codes 16 / 12) | extracted core | wakeup |
| Free-running error at the calibrated code, 915 MHz, 8 mismatch samples | within 2.5% | +0.14 to +0.17 % (code 13 in each) | extracted core | calibration |
| Spread at the middle code before calibration, 902 / 928 MHz | reported | -0.26 / -3.08 % | extracted core | wakeup |
| Lock range below and above the centre, codes for 902, 915, 928 MHz | at least 3% | 5.25% or more each side (the stepped ceiling) | extracted core | lockrange |
| Reference settled within 5% after enable | at most 300 ns | 52 ns | schematic | startup |
| Peak loop gain of the reference | at most -3 dB | -8.0 dB | schematic | stability |
| Phase margin, carrier slicer / oscillator slicer | at least 45 deg | 86.5 / 85.0 deg | schematic | stability |
| Sleep current at 70 C, entered from a running state | at most 2 uA | 0.021 uA | extracted core | sleep |
| Stretch: lock with a 100 mV carrier | at most 0.1% | 4.7e-5 % | extracted core | wakeup |
| Stretch: energy from enable to lock | at most 2 nJ | 2.59 nJ, unmet, without the logic's switching | extracted core | wakeup |
| Own, reported: the logic's energy from en to cal_done, slow / fast view | reported | 1.15 / 1.70 nJ | flow | flow |
| Model wake-up against transistors at 915 MHz | within 15% | -1.70 % (980 against 997 ns) | model and extracted core | model |
| Channels of 500 kHz from 902 to 928 MHz that fail calibration or lock | 0 | 0 (worst free-running error +0.80 %) | model | model |
| Logic bench failures around the model, unknown outputs after reset | 0, 0 | 0 (55 cases), 0 (three power-ups, RTL and netlist) | model | logic |
| Flow violations, setup and hold slack, slow and fast views | 0, 0 ns, 0 ns | 0, 0.042 ns, 0.114 ns | flow | flow |
| Own: prescaler count against slicer edges | 0 | 0 | schematic | prescaler |
| Own: tank swing per side, code 0 / code 31 | 120 to 450 mV | 312 / 217 mV | extracted core | core |
| Own: clk_out duty, free-running, code 0 / code 31 | 45 to 55% | 50.6 / 50.5 % | extracted core | core |
| Own: peak gate-source voltage of the cross pair | at most 2.0 V | 1.16 V | extracted core | core |
| Own: calibrated code for 928 / 902 MHz | at least 3 / at most 28 | 12 / 16 | extracted core | wakeup |
| Own: cal_done and inj_en with no carrier, 1.6 us from time zero | never high | never high | extracted core | nocarrier |
| Own: cal_done and inj_en with the carrier lost inside the third step, to 1.6 us | never high | never high | extracted core | lostcarrier |
| Own, at ss: cal_done high at the end of a wake-up on a 12 mV carrier without a clean lock | 0 | 0 (cal_done stays low) | extracted core | wakeup |
| Own: cal_done from en, 902 / 915 / 928 MHz | at most 1300 ns | 1193 / 1175 / 1159 ns | extracted core | wakeup |
| Own, reported: leak of the tank at rf_in and supply current with en high and no carrier | reported | 14.2 mV peak to peak, 1.33 mA | extracted core | nocarrier |
| Own, reported: edge of the holding range below / above the centre, code for 915 MHz | reported | 7.00 / 6.25 % | extracted core | lockrange |
| Core configuration: clk_out duty of the drawn core alone into 50 fF, codes 0 and 31 | 45 to 55% | 50.70 to 51.01 % | layout (signoff/saulock_core.toml) | core |
| Own: reference within 5% after a 10 ns / 10 us supply ramp with en high, from 1.60 V | at most 300 ns | 99 / 0 ns | schematic | supply |
| Own: power-on reset released after both ramps | released | released, at 1.29 V on the 10 us ramp | schematic | supply |
| Own, at ss: whole circuit after a 10 ns supply ramp with en high, lock error, slips, supply at 1.62 V to lock | 0.1%, 0, 1500 ns | 2.3e-5 %, 0, 1127 ns | extracted core | powerup |

The datasheet, `doc/datasheet.rst`, gives every row at every corner with the code tables, the lock range against code and carrier amplitude, the weakest carrier that locks, the currents, start-up, the special cases and a noise estimate, with its curves.

Every whole-circuit run holds the logic as RTL under d_cosim, which draws no supply current, so the energy from enable to lock (2.59 nJ at tt, extracted core) leaves out the logic's own switching. The wakeup_energy row judges that figure alone. The flow testbench computes the logic's share with OpenSTA on the routed netlist, from the activity of the logic testbench's wake-up at 915 MHz from en to cal_done, lock window included: 1.15 nJ at the slow view and 1.70 nJ at the fast view, so a wake-up takes some 3.7 to 4.3 nJ in all, the logic's part counted to cal_done and the rest to lock.

The lockrange testbench steps the carrier outward to 5.25% for the 3% row. At the code for 915 MHz the same run then finds the edge itself, by stepping the carrier on by 0.25% every 110 ns until a phase detector in the testbench sees the core slip (design notes 5.11 and 5.20). The band-edge calibration rows come from the wake-up runs at 902 and 928 MHz, whose command runs the core at the calibrated code and at the middle code with injection off after the whole circuit has locked (design notes 5.14). In every core run the oscillator prescaler's input stages alone load osc_clk, since the rest of a prescaler held in clear is static (design notes 5.21).

### 2.2 Every corner

`doc/results.md` gives every row at tt, ss (1.62 V, 0 C, high resistors and capacitors) and ff (1.98 V, 70 C, low resistors and capacitors), with each testbench's netlist, generated by `make results` (`scripts/results_table.tcl`) from the spec folder of the same CI run. The drawn core's own configuration, `signoff/saulock_core.toml`, ended in SIGNOFF PASS in that run.

The wake-up at tt and 915 MHz is plotted below by `scripts/wakeup_plot.gp`, as `make wakeup` drew it in a fresh clone of commit 11d6081, before the lock window. The tank starts within about 30 ns of the enable edge, the logic runs one short oscillator check at code 0 and five windows of 128 carrier cycles, and injection rises 974 ns after en. The logic now counts one more window after that, and cal_done rises 1175 ns after en.

![Wake-up at tt and 915 MHz](doc/wakeup_tt_915.png)

### 2.3 Power-up with en high

A power-on reset holds every analog block asleep through en_on = en AND por_n and clears the logic through its input por_n, so the circuit starts the same way whether the supply comes up with en high, before en or while en toggles. The supply testbench ramps the reference and the reset from 0 V with en tied high, and the powerup testbench does the same to the whole circuit, which calibrates and locks within the wake-up row from the moment the supply reaches 1.62 V. `doc/power_up.rst` gives the figures at every corner and the other orders.

### 2.4 cal_done, and a missing, late or lost carrier

cal_done means that the clock is locked to a carrier. The carrier path has its own slicer, whose threshold (28 to 55 mV peak over the corners) lies above the tank's own signal at rf_in (at most 13.5 mV peak), so with no carrier the logic's clock never starts and the logic stays in reset. A carrier lost during the search stops the logic's clock, and a window that it leaves open is counted again once the carrier returns. After the last bit the logic turns injection on and counts one more window, in which it also samples the tank's phase at every clock edge, and cal_done rises only when that window shows the clock locked. The nocarrier testbench (1.6 us, no carrier), the lostcarrier testbench (carrier stopped inside the third step) and a wake-up at ss on a 12 mV carrier hold cal_done and injection low at their corners, and cal_done rises within 1.3 us of en at every corner in the wake-up runs. The logic testbench around the real-number model sweeps a late carrier and a lost one over the whole search at 902 and 928 MHz with the tables of the three corners, and carriers near the slicer's threshold. `doc/no_carrier.rst` gives the figures and the cases, and the datasheet (sections 5.1, 9.2 and 9.4) how a locked clock rides through the reader's modulation and a change of channel.

## 3. Blocks

Each analog block is one hand-written SPICE subcircuit under `cells/`, and the logic is one SystemVerilog module under `rtl/`.

| Block | File | Contents |
| --- | --- | --- |
| saulock_bias | saulock_bias.spice, saulock_bias_core.spice | Beta-multiplier reference near weak inversion, start-up kick recharged while the loop is at zero current, enable clamps, two 20 uA outputs |
| saulock_por | saulock_por.spice | Power-on reset: supply detector (one pfet and one nfet gate drop), hold timer, latch that leaves only leakage once released |
| saulock_osc | saulock_osc.spice | Cross-coupled pair with a designed 10% imbalance, 0.72 mA tail, injection pair with a 0.7 mA switched tail |
| saulock_bank | saulock_bank.spice | Fixed MIM capacitance and five binary-weighted bits, each built from 2^k unit cells of two MIM plates and one nfet switch |
| saulock_slicer | saulock_slicer.spice | Oscillator slicer: AC-coupled resistive-feedback inverter, full-swing stages, power gating |
| saulock_rf_slicer | saulock_rf_slicer.spice | Carrier slicer: the same input stage, with a second stage tripped above its bias, so that nothing below 28 to 55 mV peak is squared and the tank's leak never clocks the logic |
| saulock_prescaler | saulock_prescaler.spice, saulock_prescaler_input.spice | Two TSPC divide-by-two stages counting up, with enable, window gate and clear, behind an input delay that is its own subcircuit, so that the core's testbench set-up loads osc_clk with it alone |
| saulock_core | saulock_core.spice | Oscillator, bank, oscillator slicer and the clock driver |
| saulock_sar | rtl/saulock_sar.sv | Reset synchroniser, oscillator check at code 0, carrier test, five-step search, windows left open by a lost carrier counted again, lock window on the count and the tank's phase, cycle counter |
| saulock | saulock.spice | Whole circuit |
| saulock_model | model/saulock_model.sv | Real-number model of the analog blocks around saulock_sar: code table, start-up delay, Adler's equation once injection is on, the two prescalers and a carrier slicer that sees the carrier and the tank's leak beating against it (`doc/model.rst`) |

The core (oscillator, bank, oscillator slicer and the kit's clkbuf_8) is drawn by Magic Tcl scripts under `layout/` from the kit's device generators: one script a subcell, `layout/saulock_core.tcl` for the assembly and `layout/draw.tcl` for the drawing helpers they share. The cross pair and the injection pair are interdigitated in common centroid with dummies, the bank is a 7 by 5 array of its unit cell with bit 4 on the rim, bit 0 at the centre and a ring of dummy units, and the tank runs symmetrically on metal4 from the bank's pins to the oscillator's. `signoff/saulock_core.toml` checks the core and each subcell with DRC, LVS and C-only extraction and judges the core's duty row on its extracted netlist. Every whole-circuit run and the calibration and lockrange commands of `signoff/saulock.toml` simulate the extracted core; the reference, the power-on reset, the carrier slicer and the prescalers stay schematics. The core below (273.5 by 202.9 um, 55,480 um2) and its bank (197.0 by 114.4 um) were plotted by `scripts/layout_plot.py`, the script of `make layout-plot`, from the GDS that `make layout` drew in the clean-clone CI run of commit 71d89c7.

![Core layout](doc/saulock_core_layout.png)

![Bank layout](doc/saulock_bank_layout.png)

The logic runs as its own RTL in ngspice's d_cosim under Icarus in the whole-circuit testbenches (`cells/saulock_logic_cosim.spice`), and as synthesised kit cells in the sleep testbench (`cells/saulock_logic_gates.spice`, generated by `make gates` and committed).

## 4. Building and testing

The tools below must be on the path. `.ci/run` installs the Debian packages that the machine image may lack.

| Tool | Use |
| --- | --- |
| signoff | The project's sign-off command. It judges every testbench figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. |
| ngspice with XSPICE and the Icarus d_cosim shim | Simulation |
| Icarus Verilog | The logic under d_cosim, the model, the logic testbench and the reset test |
| Yosys | Synthesis of the logic to sky130_fd_sc_hd |
| tclsh | Command testbenches, measurement scripts and their tests |
| Magic | Layout from the kit's device generators (`make layout`) |
| KLayout Python module | Layout plots (`make layout-plot`) |
| gnuplot (Debian package gnuplot-nox) | Waveform plot of `make wakeup` |
| OpenROAD flow scripts under FLOW_HOME, with OpenROAD and KLayout | The logic's floorplan, placement, clock tree, routing, rule check, timing and power (flow testbench) |
| SKY130 PDK under PDK_ROOT | Device models and standard cells |

The targets are listed in the following table.

| Command | Result |
| --- | --- |
| `make` | Compiles the RTL for d_cosim, checks that the committed gate-level netlist matches a fresh synthesis, draws the layouts into `build/layout/` and writes the core's extracted netlist with its parallel fingers merged (`build/layout/saulock_core_merged.spice`) |
| `make test` | The project's tests: the measurement scripts on generated signals, and the logic testbench around the model on the RTL and on the synthesised netlist |
| `make wakeup` | Builds the logic and the extracted core, then runs one wake-up at tt and 915 MHz and plots it to `doc/wakeup_tt_915.png` (12.5 minutes on one core in a fresh clone of commit 11d6081 with an empty HOME, building included, with gnuplot installed as in the table above) |
| `make latecarrier` | One wake-up at tt with a 928 MHz carrier that starts at 400 ns, inside the search, judged from the carrier's start (15 minutes on one core in a fresh clone of commit fa62a5a, before the KLU solver); results in `doc/no_carrier.rst` |
| `make crossings` | Each block's shortest testbench and the calibration at both band edges at the crossings of the ranges, the whole circuit at the slow, cold crossing with low resistors and capacitors, and a second wake-up; results in `doc/crossings.rst` |
| `make modelfault` | The model's lock term rebuilt at tt from one lock-range run, with the other terms from `model/params`, and the 53-channel sweep; fails when a channel fails (the planted circuit fault of the model runs it) |
| `make model-amplitudes` | The same sweep at carrier peaks of 100 and 200 mV at tt, ss and ff, each with its own lock term |
| `make model-params RUN_DIR=...` | Copies the model testbench's parameter files of a sign-off run into `model/params/` |
| `make flow` | The flow testbench alone: the logic through the stock OpenROAD flow on sky130hd, with its violations, slack and power over one calibration (`flow/config.mk`, `flow/saulock_sar.sdc`) |
| `make powerup` | The whole circuit with en tied high through a 10 ns supply ramp at tt and ff, beside the powerup rows at ss; results in `doc/power_up.rst` |
| `make weakest` | The whole circuit at 915 MHz at each corner at carrier peaks from 70 down to 12 mV, every level run; results in `doc/datasheet.rst` |
| `make noise` | The slicers' noise and added jitter from .noise at tt, ss and ff; results in `doc/noise.rst` |
| `make modulation` | The whole circuit at tt, ss and ff through a carrier lowered to 20% or off for 2 us at 915 MHz and off for 1 us from 902 to 928 MHz, nine runs side by side in `build/modulation/`; fails when a run fails or prints no figures; results in `doc/datasheet.rst` |
| `make datasheet-plots RUN_DIR=... RUN="..." AMP_RUN="..."` | The datasheet's curves in `doc/` and their data in `doc/data/`, from a sign-off run and the runs of `make model-amplitudes` |
| `make layout-plot` | PNGs of the drawn core and bank from their GDS with KLayout |
| `make results RUN="..."` | `doc/results.md` and the datasheet's `doc/results_table.rst`, every row at every corner, from the last `signoff run` of `signoff/saulock.toml` in `build/` |
| `make signoff` | `signoff run signoff/saulock.toml`, most of a CI run: its spec check took 31.5 of the 32 minutes of the clean-clone CI run of commit c1abff5 on 8 cores |
| `bash .ci/run` | Everything CI does |

Sign-off plants the faults below in a copy of the project and requires each to fail its check. Every patch opens with a line that says it is a deliberate test bug.

| Patch | Fault | Caught by |
| --- | --- | --- |
| `tests/faults/kick_on_sleep.patch` | The reference's kick switch gated by sleep instead of en | ref_startup (startup testbench) |
| `tests/faults/timer_clear_on_reset.patch` | The power-on reset's timer cleared by the reset itself, so the reset never ends | supply_fast_reset (supply testbench) |
| `tests/faults/injection_mirror_on_oscillator.patch` | The reference's injection mirror drawn onto iref_osc | `make modelfault` (the model's channel sweep) |
| `tests/faults/restart_keeps_code.patch` | A restarted search keeps its code | logic_bench (logic testbench) |
| `tests/faults/lock_phase_never_compared.patch` | The lock window's phase samples compared only after win has fallen, so the window judges the count alone | logic_bench (logic testbench: a carrier near the slicer's threshold ends with cal_done on an unlocked tank) |
| `tests/faults/bank_unit_on_wrong_bit.patch` | One unit of bit 2 drawn on bit 1 in the bank's layout | LVS of `signoff/saulock_core.toml` |

Figures that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons. CI prints that list.

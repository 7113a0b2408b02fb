# saulock

saulock is a carrier-locked clock for a battery-assisted UHF tag in SKY130. An NMOS cross-coupled LC oscillator is injection-locked to the reader's 902 to 928 MHz carrier and drives a full-swing CMOS clock at the carrier frequency into 50 fF. The tank's centre frequency moves far more over process than the lock range, so every wake-up starts with a successive-approximation calibration of a 5-bit MIM capacitor bank. The logic counts oscillator cycles in windows of 128 carrier cycles with injection off, keeps or drops one bank bit per window, then turns injection on and the carrier slicer off. The supply is 1.62 to 1.98 V and the temperature range 0 to 70 C.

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
| en | input | Enable, active high. Low is sleep, and every rising edge starts a new calibration. |
| rf_in | input | Received carrier, 150 mV peak behind 300 ohm in the testbenches |
| ind_p, ind_n | inout | Ends of the centre-tapped tank inductor, whose tap is at vdd |
| clk_out | output | Full-swing clock at the carrier frequency, into 50 fF |
| cal_done | output | High once calibration has ended and injection is on |

## 2. Results

The figures below come from the `signoff run signoff/saulock.toml` that `.ci/run` made in a clean clone of commit 7c3ea25, whose circuits and testbenches are those of this commit. That CI run took 42 minutes on 8 cores, with 272 minutes of single-thread testbench runs, while `make crossings` ran beside it for its first 25 minutes. Every figure is from the schematic with estimated wire loads and junction areas. The core is not drawn yet, so no figure is extracted, and the real-number model is not built, so no figure comes from it. The rows still open are listed in `signoff/pending`, and the crossings of the ranges are in `doc/crossings.rst`.

### 2.1 Typical corner

The table gives every row of the specification at the typical corner (tt, 1.8 V, 27 C), and the project's own rows below it.

| Row | Limit | Figure at tt | Source | Testbench |
| --- | --- | --- | --- | --- |
| Lock, period error over 64 cycles, 902 / 915 / 928 MHz | at most 0.1% | 7.9e-6 / 2.6e-5 / 3.9e-6 % | schematic | wakeup |
| Cycle slips in the hold window | 0 | 0 at each carrier | schematic | wakeup |
| Wake-up, enable to lock, 902 / 915 / 928 MHz | at most 1500 ns | 1008 / 992 / 976 ns | schematic | wakeup |
| Clock duty cycle into 50 fF, 902 / 915 / 928 MHz | 45 to 55% | 49.9 / 49.9 / 49.9 % | schematic | wakeup |
| Active current, locked, 1.8 V | at most 2.4 mA | 1.93 mA | schematic | wakeup |
| Free-running error at the calibrated code, 902 / 928 MHz | within 2.5% | -0.03 / +0.29 % | schematic | calibration |
| Free-running error at the calibrated code, 915 MHz, 8 mismatch samples | within 2.5% | +0.02 to +0.06 % | schematic | calibration |
| Spread at the middle code before calibration, 902 / 928 MHz | reported | -1.08 / -3.86 % | schematic | calibration |
| Lock range below and above the centre, codes for 902, 915, 928 MHz | at least 3% | 5.25% or more each side | schematic | lockrange |
| Reference settled within 5% after enable | at most 300 ns | 49 ns | schematic | startup |
| Peak loop gain of the reference | at most -3 dB | -8.0 dB | schematic | stability |
| Phase margin, carrier slicer / oscillator slicer | at least 45 deg | 87.5 / 85.0 deg | schematic | stability |
| Sleep current at 70 C, entered from a running state | at most 2 uA | 0.017 uA | schematic | sleep |
| Stretch: lock with a 100 mV carrier | at most 0.1% | 1.1e-6 % | schematic | wakeup |
| Stretch: energy from enable to lock | at most 2 nJ | 2.45 nJ, unmet | schematic | wakeup |
| Model wake-up against transistors, band sweep | within 15%, 0 channels failed | not built | model | model |
| Logic bench, reset test, flow violations and slack | 0, 0, 0, 0 ns | not built | | logic, flow |
| Own: prescaler count against slicer edges | 0 | 0 | schematic | prescaler |
| Own: tank swing per side, code 0 / code 31 | 120 to 450 mV | 290 / 212 mV | schematic | core |
| Own: clk_out duty, free-running, code 0 / code 31 | 45 to 55% | 50.2 / 50.2 % | schematic | core |
| Own: peak gate-source voltage of the cross pair | at most 2.0 V | 1.14 V | schematic | core |

The lockrange testbench steps the carrier outward only to 5.25%, so 5.25% is its ceiling and not the edge of the lock range. A single sweep at tt found the first slip at +7.86% at the code for 915 MHz (design notes 5.11).

### 2.2 Every corner

The table below is `spec/table.md` as written by that sign-off run, copied unchanged. It gives each row's worst figure over tt, ss (1.62 V, 0 C, high resistors and capacitors) and ff (1.98 V, 70 C, low resistors and capacitors).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locked period error, 64-cycle mean, band edges | at most 0.1 | 0.00046033 | % | ff fin=928e6 | 3.9e-06 | 0.00046033 | met on the schematic |
| Locked period error, 64-cycle mean, 915 MHz | at most 0.1 | 2.5606e-05 | % | tt fin=915e6 | 2.5606e-05 | 2.5606e-05 | met on the schematic |
| Cycle slips after lock, band edges | at most 0 | 0 |  | tt fin=902e6 | 0 | 0 | met on the schematic |
| Cycle slips after lock, 915 MHz | at most 0 | 0 |  | tt fin=915e6 | 0 | 0 | met on the schematic |
| Wake-up time, enable to lock, band edges | at most 1500 | 1031.3 | ns | ss fin=902e6 | 973.84 | 1031.3 | met on the schematic |
| Wake-up time, enable to lock, 915 MHz | at most 1500 | 992.24 | ns | tt fin=915e6 | 992.24 | 992.24 | met on the schematic |
| Clock duty cycle into 50 fF, band edges | at least 45, at most 55 | 49.45 | % | ff fin=902e6 | 49.45 | 50.04 | met on the schematic |
| Clock duty cycle into 50 fF, 915 MHz | at least 45, at most 55 | 49.878 | % | tt fin=915e6 | 49.878 | 49.878 | met on the schematic |
| Supply current while locked, 1.8 V | at most 2.4 | 1.9339 | mA | tt fin=915e6 | 1.9339 | 1.9339 | met on the schematic |
| Locked period error with a 100 mV carrier | at most 0.1 | 1.1069e-06 | % | tt fin=915e6 vin=0.1 | 1.1069e-06 | 1.1069e-06 | met on the schematic (stretch) |
| Supply energy from enable to lock, 1.8 V | at most 2 | 2.4545 | nJ | tt fin=915e6 | 2.4545 | 2.4545 | missed on the schematic (stretch) |
| Free-running error at the calibrated code, band edges | at least -2.5, at most 2.5 | 0.7348 | % | ss fin=902e6 | -0.03089 | 0.7348 | met on the schematic |
| Free-running error at the calibrated code, mismatch | at least -2.5, at most 2.5 | 0.06008 | % | tt fin=915e6 sample 7 | 0.02436 | 0.06008 | met on the schematic |
| Free-running error at the middle code before calibration | no limit | -1.082 | % | tt fin=902e6 | -9.555 | 5.444 | measured on the schematic (stretch) |
| Lock range below the calibrated centre | at least 3 | 5.25 | % | tt | 5.25 | 5.25 | met on the schematic |
| Lock range above the calibrated centre | at least 3 | 5.25 | % | tt | 5.25 | 5.25 | met on the schematic |
| Supply current asleep, 70 C | at most 2 | 0.042142 | uA | ff temp=70 | 0.014906 | 0.042142 | met on the schematic |
| Reference settled within 5% after enable | at most 300 | 65.308 | ns | ss | 36.812 | 65.308 | met on the schematic |
| Peak loop gain of the reference's self-biased loop | at most -3 | -7.9917 | dB | ff | -8.0442 | -7.9917 | met on the schematic |
| Phase margin of the carrier slicer's feedback loop | at least 45 | 82.239 | deg | ss | 82.239 | 92.193 | met on the schematic |
| Phase margin of the oscillator slicer's feedback loop | at least 45 | 79.789 | deg | ss | 79.789 | 89.991 | met on the schematic |
| Model wake-up time against the transistors at 915 MHz | at least -15, at most 15 |  | % |  |  |  | not measured |
| Channels of 500 kHz across the band that fail calibration or lock | at most 0 |  |  |  |  |  | not measured |
| Self-checking logic bench failures around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the logic's layout | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst difference between the gated count N and the slicer edges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Tank swing of the p side at code 0, free-running | at least 120, at most 450 | 382.68 | mV | ff | 230.22 | 382.68 | met on the schematic |
| Tank swing of the n side at code 0, free-running | at least 120, at most 450 | 376.75 | mV | ff | 229.31 | 376.75 | met on the schematic |
| Tank swing of the p side at code 31, free-running | at least 120, at most 450 | 144.95 | mV | ss | 144.95 | 316.69 | met on the schematic |
| Tank swing of the n side at code 31, free-running | at least 120, at most 450 | 144.51 | mV | ss | 144.51 | 314.14 | met on the schematic |
| Clock duty cycle into 50 fF at code 0, free-running | at least 45, at most 55 | 50.546 | % | ss | 49.869 | 50.546 | met on the schematic |
| Clock duty cycle into 50 fF at code 31, free-running | at least 45, at most 55 | 51.13 | % | ss | 49.778 | 51.13 | met on the schematic |
| Peak gate-source voltage of the cross-coupled pair, start-up included | at most 2 | 1.2023 | V | ff | 1.073 | 1.2023 | met on the schematic |

The wake-up at tt and 915 MHz is plotted below by `scripts/wakeup_plot.gp` from the waveforms of that sign-off run (`make wakeup` draws the same plot from a fresh run). The tank starts within about 10 ns of the enable edge, the logic runs one short oscillator check and five windows of 128 carrier cycles, and injection turns on at 992 ns.

![Wake-up at tt and 915 MHz](doc/wakeup_tt_915.png)

## 3. Blocks

Each analog block is one hand-written SPICE subcircuit under `cells/`, and the logic is one SystemVerilog module under `rtl/`.

| Block | File | Contents |
| --- | --- | --- |
| saulock_bias | saulock_bias.spice, saulock_bias_core.spice | Beta-multiplier reference near weak inversion, start-up kick, enable clamps, two 20 uA outputs |
| saulock_osc | saulock_osc.spice | Cross-coupled pair with a designed 10% imbalance, 0.72 mA tail, injection pair with a 0.7 mA switched tail |
| saulock_bank | saulock_bank.spice | Fixed MIM capacitance and five binary-weighted bits, each built from 2^k unit cells of two MIM plates and one nfet switch |
| saulock_slicer | saulock_slicer.spice | AC-coupled resistive-feedback inverter, full-swing stages, power gating |
| saulock_prescaler | saulock_prescaler.spice | Two TSPC divide-by-two stages counting up, with enable, window gate and clear |
| saulock_core | saulock_core.spice | Oscillator, bank, oscillator slicer and the clock driver |
| saulock_sar | rtl/saulock_sar.sv | Reset synchroniser, oscillator check, five-step search, cycle counter |
| saulock | saulock.spice | Whole circuit |

The bank and the oscillator slicer are drawn by Magic Tcl scripts under `layout/` from the kit's device generators, and `signoff/saulock_core.toml` checks them with DRC and LVS. The oscillator is not drawn yet, so the core is not assembled and every figure in section 2 is from the schematic. The bank below (197 by 116 um) was plotted by `make layout-plot` from the GDS that `make layout` drew at commit be33867: 31 unit cells with bit 4 on the rim and bit 0 at the centre, a ring of dummy units, the two fixed plates above and the tank pins at the top edge.

![Bank layout](doc/saulock_bank_layout.png)

The logic runs as its own RTL in ngspice's d_cosim under Icarus in the whole-circuit testbenches (`cells/saulock_logic_cosim.spice`), and as synthesised kit cells in the sleep testbench (`cells/saulock_logic_gates.spice`, generated by `make gates` and committed).

## 4. Building and testing

The tools below must be on the path. `.ci/run` installs the Debian packages that the machine image may lack.

| Tool | Use |
| --- | --- |
| signoff | The project's sign-off command. It judges every testbench figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. |
| ngspice with XSPICE and the Icarus d_cosim shim | Simulation |
| Icarus Verilog | The logic under d_cosim and its own test |
| Yosys | Synthesis of the logic to sky130_fd_sc_hd |
| tclsh | Command testbenches, measurement scripts and their tests |
| Magic | Layout from the kit's device generators (`make layout`) |
| gnuplot (Debian package gnuplot-nox) | Waveform plot of `make wakeup` |
| SKY130 PDK under PDK_ROOT | Device models and standard cells |

The targets are listed in the following table.

| Command | Result |
| --- | --- |
| `make` | Compiles the RTL for d_cosim, checks that the committed gate-level netlist matches a fresh synthesis, and draws the layouts into `build/layout/` |
| `make test` | The project's tests: the measurement scripts on generated signals, and the logic's own Icarus test |
| `make wakeup` | One wake-up at tt and 915 MHz, plotted to `doc/wakeup_tt_915.png` |
| `make crossings` | Each block's shortest testbench at the crossings of the ranges, the whole circuit at the slow, cold crossing with low resistors and capacitors, and a second wake-up; results in `doc/crossings.rst` |
| `make layout-plot` | PNG of the drawn bank from its GDS with KLayout |
| `make signoff` | `signoff run signoff/saulock.toml`, 35 to 45 minutes on 8 cores |
| `bash .ci/run` | Everything CI does |

Figures that are not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons. CI prints that list.

* ----------------------------------------------------------------------
* saulock_bank.spice  5-bit switched MIM tuning bank of unit cells
* ----------------------------------------------------------------------

* one LSB
.subckt saulock_bank_unit vss tank_p tank_n bit_p bit_n code
XCP tank_p bit_p sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95   $ 52 fF, 1.1% step at the top of the band
XCN tank_n bit_n sky130_fd_pr__cap_mim_m3_1 w=4.95 l=4.95   $ matches XCP
XS bit_p code bit_n vss sky130_fd_pr__nfet_01v8 w=6.25 l=0.15 ad=1.812 as=1.812 pd=13.08 ps=13.08 $ Q above 50 with the unit on
.ends saulock_bank_unit

.subckt saulock_bank vdd vss tank_p tank_n code4 code3 code2 code1 code0

* fixed part, two plates facing opposite ways for symmetry
XF1 tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35   $ 0.85 pF across with XF2, centres the band in the extracted bank
XF2 tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35   $ matches XF1

* The dc devices are one set a bit, not a unit. Each pull-up is a loss
* in series with its plate, and 31 of them would halve the swing at code 0.

* bit 4
XB4_0 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_1 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_2 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_3 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_4 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_5 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_6 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_7 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_8 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_9 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_10 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_11 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_12 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_13 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_14 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XB4_15 vss tank_p tank_n bit4_p bit4_n code4 saulock_bank_unit
XD4P bit4_p code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XD4N bit4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XU4P bit4_p code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch
XU4N bit4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch

* bit 3
XB3_0 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XB3_1 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XB3_2 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XB3_3 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XB3_4 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XB3_5 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XB3_6 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XB3_7 vss tank_p tank_n bit3_p bit3_n code3 saulock_bank_unit
XD3P bit3_p code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XD3N bit3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XU3P bit3_p code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch
XU3N bit3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch

* bit 2
XB2_0 vss tank_p tank_n bit2_p bit2_n code2 saulock_bank_unit
XB2_1 vss tank_p tank_n bit2_p bit2_n code2 saulock_bank_unit
XB2_2 vss tank_p tank_n bit2_p bit2_n code2 saulock_bank_unit
XB2_3 vss tank_p tank_n bit2_p bit2_n code2 saulock_bank_unit
XD2P bit2_p code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XD2N bit2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XU2P bit2_p code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch
XU2N bit2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch

* bit 1
XB1_0 vss tank_p tank_n bit1_p bit1_n code1 saulock_bank_unit
XB1_1 vss tank_p tank_n bit1_p bit1_n code1 saulock_bank_unit
XD1P bit1_p code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XD1N bit1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XU1P bit1_p code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch
XU1N bit1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch

* bit 0
XB0_0 vss tank_p tank_n bit0_p bit0_n code0 saulock_bank_unit
XD0P bit0_p code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XD0N bit0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dc path only
XU0P bit0_p code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch
XU0N bit0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reverse-biases the off switch

.ends saulock_bank

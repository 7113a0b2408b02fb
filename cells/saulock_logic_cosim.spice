* ----------------------------------------------------------------------
* saulock_logic_cosim.spice  calibration logic as RTL under Icarus
* ----------------------------------------------------------------------

.subckt saulock_logic vdd vss clk en por_n q1 q2 osc code4 code3 code2 code1 code0 inj_en rf_en win clr cal_done

* ----------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------

* The bridges switch at vdd/2 with no band, because a level inside a band
* reads as x and 0-x-1 gives the RTL two rising edges.
ain [%vd(clk vss) %vd(en vss) %vd(por_n vss) %vd(q1 vss) %vd(q2 vss) %vd(osc vss)]
+   [clk_d en_d por_n_d q1_d q2_d osc_d] saulock_logic_in
.model saulock_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------
* RTL
* ----------------------------------------------------------------------

* Built by: iverilog -g2012 -o build/logic/saulock_sar.vvp rtl/saulock_sar_cosim.sv rtl/saulock_sar.sv
acore [clk_d en_d por_n_d q1_d q2_d osc_d]
+     [code4_d code3_d code2_d code1_d code0_d inj_en_d rf_en_d win_d clr_d cal_done_d] saulock_logic_rtl
.model saulock_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/saulock_sar.vvp"] delay=10p

* ----------------------------------------------------------------------
* Output bridges and kit buffers
* ----------------------------------------------------------------------

aout [code4_d code3_d code2_d code1_d code0_d inj_en_d rf_en_d win_d clr_d cal_done_d]
+    [code4_a code3_a code2_a code1_a code0_a inj_en_a rf_en_a win_a clr_a cal_done_a] saulock_logic_out
.model saulock_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xcode4    code4_a    vss vss vdd vdd code4    sky130_fd_sc_hd__buf_2 $ drive 2, bank switch gates
xcode3    code3_a    vss vss vdd vdd code3    sky130_fd_sc_hd__buf_2 $ drive 2, bank switch gates
xcode2    code2_a    vss vss vdd vdd code2    sky130_fd_sc_hd__buf_2 $ drive 2, bank switch gates
xcode1    code1_a    vss vss vdd vdd code1    sky130_fd_sc_hd__buf_2 $ drive 2, bank switch gates
xcode0    code0_a    vss vss vdd vdd code0    sky130_fd_sc_hd__buf_2 $ drive 2, bank switch gates
xinj_en   inj_en_a   vss vss vdd vdd inj_en   sky130_fd_sc_hd__buf_2 $ drive 2, injection tail enable
xrf_en    rf_en_a    vss vss vdd vdd rf_en    sky130_fd_sc_hd__buf_2 $ drive 2, carrier enable AND cell
xwin      win_a      vss vss vdd vdd win      sky130_fd_sc_hd__buf_2 $ drive 2, prescaler input gate
xclr      clr_a      vss vss vdd vdd clr      sky130_fd_sc_hd__buf_2 $ drive 2, prescaler clear
xcal_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2 $ drive 2, output pin

.ends saulock_logic

* girth_ctrl co-simulation

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt girth_ctrl_cosim vdd vss clk rst_n start osc en osc_en busy done error
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* sense the host's inputs and the buffered osc
ainputs [clk rst_n start osc_logic] [d_clk d_rst_n d_start d_osc] ctrl_sense

* run girth_ctrl in Icarus
actrl [d_clk d_rst_n d_start d_osc]
+ [d_en d_osc_en d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5
+  d_code4 d_code3 d_code2 d_code1 d_code0 d_busy d_done d_error] ctrl_logic

* drive en and osc_en through kit buffers
aenables [d_en d_osc_en] [en_logic osc_en_logic] ctrl_drive
xen en_logic vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xosc_en osc_en_logic vss vss vdd vdd osc_en sky130_fd_sc_hd__buf_2

* buffer osc from the analog
xosc osc vss vss vdd vdd osc_logic sky130_fd_sc_hd__buf_1

* read the result as 0 or 1 V so that a deck can weight the code bits
aresult [d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+  d_code2 d_code1 d_code0 d_busy d_done d_error]
+ [code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  busy done error] ctrl_read

.model ctrl_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model ctrl_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=300p t_fall=300p)
.model ctrl_read dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/girth_ctrl.vvp"]

.ends girth_ctrl_cosim

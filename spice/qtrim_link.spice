* qtrim in Icarus through d_cosim
.subckt qtrim_link clk rst_n load code3 code2 code1 code0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd vss vlogic=1.8

* pins to logic
ain [clk rst_n load code3 code2 code1 code0] [clk_d rst_n_d load_d code3_d code2_d code1_d code0_d] qtrim_in
.model qtrim_in adc_bridge in_low={vlogic/2} in_high={vlogic/2}

* register and decode; Icarus keeps the module port order, vectors MSB first
aqtrim [clk_d rst_n_d load_d code3_d code2_d code1_d code0_d]
+ [s15_d s14_d s13_d s12_d s11_d s10_d s9_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d] qtrim_logic
.model qtrim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/qtrim.vvp"]

* logic to buffer inputs
aout [s15_d s14_d s13_d s12_d s11_d s10_d s9_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d]
+ [s15_a s14_a s13_a s12_a s11_a s10_a s9_a s8_a s7_a s6_a s5_a s4_a s3_a s2_a s1_a s0_a] qtrim_out
.model qtrim_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=0.2n t_fall=0.2n

* select drivers on vccd
Xbuf15 s15_a vss vss vccd vccd sel15 sky130_fd_sc_hd__buf_2
Xbuf14 s14_a vss vss vccd vccd sel14 sky130_fd_sc_hd__buf_2
Xbuf13 s13_a vss vss vccd vccd sel13 sky130_fd_sc_hd__buf_2
Xbuf12 s12_a vss vss vccd vccd sel12 sky130_fd_sc_hd__buf_2
Xbuf11 s11_a vss vss vccd vccd sel11 sky130_fd_sc_hd__buf_2
Xbuf10 s10_a vss vss vccd vccd sel10 sky130_fd_sc_hd__buf_2
Xbuf9 s9_a vss vss vccd vccd sel9 sky130_fd_sc_hd__buf_2
Xbuf8 s8_a vss vss vccd vccd sel8 sky130_fd_sc_hd__buf_2
Xbuf7 s7_a vss vss vccd vccd sel7 sky130_fd_sc_hd__buf_2
Xbuf6 s6_a vss vss vccd vccd sel6 sky130_fd_sc_hd__buf_2
Xbuf5 s5_a vss vss vccd vccd sel5 sky130_fd_sc_hd__buf_2
Xbuf4 s4_a vss vss vccd vccd sel4 sky130_fd_sc_hd__buf_2
Xbuf3 s3_a vss vss vccd vccd sel3 sky130_fd_sc_hd__buf_2
Xbuf2 s2_a vss vss vccd vccd sel2 sky130_fd_sc_hd__buf_2
Xbuf1 s1_a vss vss vccd vccd sel1 sky130_fd_sc_hd__buf_2
Xbuf0 s0_a vss vss vccd vccd sel0 sky130_fd_sc_hd__buf_2
.ends qtrim_link

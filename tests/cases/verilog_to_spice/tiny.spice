* Generated from tiny.v by scripts/verilog_to_spice.py, do not edit
.subckt tiny vdd18 gnd rst_n clk d1 d0 q1 q0 nq
x_3_ d1 d0 gnd gnd vdd18 vdd18 q0 sky130_fd_sc_hd__nand2_1
x_4_ q0 gnd gnd vdd18 vdd18 _1_ sky130_fd_sc_hd__inv_1
x_5_ clk _1_ rst_n gnd gnd vdd18 vdd18 q1 sky130_fd_sc_hd__dfrtp_1
x_6_ gnd gnd vdd18 vdd18 one nc__6__LO sky130_fd_sc_hd__conb_1
x_7_ one q1 gnd gnd vdd18 vdd18 nq sky130_fd_sc_hd__nand2_1
.ends tiny

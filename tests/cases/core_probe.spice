* a reduced core netlist in the extracted form: numbered devices, split units, either diffusion order
.subckt core vdd vss xa xb y ib zp zn
X0 gn_a va_a vss vss sky130_fd_pr__pfet_01v8_lvt w=13 l=1
X1 gn_a va_a vss vss sky130_fd_pr__pfet_01v8_lvt w=13 l=1
X2 vdd va_a gp_a gp_a sky130_fd_pr__nfet_01v8_lvt w=26 l=1
X3 va_a xa et_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1
X4 pl_a vbp dn_a vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5
X5 dn_b vbp pl_b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5
X6 zp vbp cpp_a vdd sky130_fd_pr__pfet_01v8_lvt w=880 l=0.5
X7 dn_a pg_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1.25
C0 va_a vss 1p
.ends

* a reduced TIA netlist for the probe insertion
.subckt tia vdd vss inp inn outp outn vcm ib settle g0 g1
XMIP x1n inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=20
+ nf=2
XMIN x1p inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2
XMCP outp cmfb vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMCN outn cmfb vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMEB cmfb vcm seb vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
XMSIP s1p sxp tails vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
XMSIN s1n sxn tails vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1
XMGFP[1] fbp1 son2 inp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
XMGFN[1] fbn1 son2 inn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2
XMGSP[2] sip4 son2 sxp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
.ends

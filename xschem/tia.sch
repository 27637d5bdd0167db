v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential high-pass TIA with CMFB and a C-R-C servo} -800 -1200 0 0 0.5 0.5 {}
C {iopin.sym} -800 -1130 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -1110 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 -1090 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 -1070 0 0 {name=p4 lab=inn}
C {opin.sym} -800 -1050 0 0 {name=p5 lab=outp}
C {opin.sym} -800 -1030 0 0 {name=p6 lab=outn}
C {ipin.sym} -800 -1010 0 0 {name=p7 lab=vcm}
C {iopin.sym} -800 -990 0 0 {name=p8 lab=ib}
C {ipin.sym} -800 -970 0 0 {name=p9 lab=settle}
C {ipin.sym} -650 -1130 0 0 {name=p10 lab=g0}
C {ipin.sym} -650 -1110 0 0 {name=p11 lab=g1}
T {Every PMOS source copies MB (8/1 at 10 uA from ib). L 1 in all of them,
so the ratios hold over Vds.} -600 -1020 0 0 0.2 0.2 {}

T {Input stage} -800 -940 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -850 0 1 {name=MB L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -850 0 0 {name=MT L=1 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -680 -850 -630 -850 {lab=ib}
N -630 -850 -580 -850 {lab=ib}
N -720 -820 -720 -800 {lab=ib}
N -720 -800 -630 -800 {lab=ib}
N -630 -800 -630 -850 {lab=ib}
C {lab_pin.sym} -720 -800 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -720 -880 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -720 -850 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -540 -880 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -540 -850 0 1 {name=l5 lab=vdd}
T {6 x MB, 56 uA tail,
Vds 0.47 V at ss} -510 -880 0 0 0.2 0.2 {}
N -540 -820 -540 -760 {lab=tail}
N -640 -760 -540 -760 {lab=tail}
N -540 -760 -440 -760 {lab=tail}
N -640 -760 -640 -730 {lab=tail}
N -440 -760 -440 -730 {lab=tail}
C {lab_pin.sym} -540 -760 0 1 {name=l170 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -660 -700 0 0 {name=MIP L=1 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -700 0 1 {name=MIN L=1 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -700 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -400 -700 0 1 {name=l7 lab=inn}
C {lab_pin.sym} -640 -700 0 1 {name=l8 lab=tail}
C {lab_pin.sym} -440 -700 0 0 {name=l9 lab=tail}
T {64/1, gm/Id 12 at 28 uA. Bulk on
the source for headroom at vcm
0.51 V and ss.} -380 -740 0 0 0.2 0.2 {}
N -640 -670 -640 -630 {lab=x1n}
N -640 -630 -640 -590 {lab=x1n}
N -440 -670 -440 -630 {lab=x1p}
N -440 -630 -440 -590 {lab=x1p}
N -640 -630 -560 -630 {lab=x1n}
N -520 -630 -440 -630 {lab=x1p}
C {lab_pin.sym} -640 -630 0 0 {name=l10 lab=x1n}
C {lab_pin.sym} -440 -630 0 1 {name=l11 lab=x1p}
C {sky130_fd_pr/res_high_po.sym} -560 -600 0 0 {name=R1N W=0.35 L=538 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -520 -600 0 1 {name=R1P W=0.35 L=538 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -580 -600 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -500 -600 0 1 {name=l13 lab=vss}
N -560 -570 -540 -570 {lab=cm1}
N -540 -570 -520 -570 {lab=cm1}
N -540 -570 -540 -500 {lab=cm1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -560 0 0 {name=MLN L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -560 0 1 {name=MLP L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -680 -560 -680 -500 {lab=cm1}
N -680 -500 -540 -500 {lab=cm1}
N -540 -500 -400 -500 {lab=cm1}
N -400 -500 -400 -560 {lab=cm1}
C {lab_pin.sym} -540 -500 0 1 {name=l14 lab=cm1}
C {lab_pin.sym} -640 -530 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -640 -560 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -440 -530 0 0 {name=l17 lab=vss}
C {lab_pin.sym} -440 -560 0 0 {name=l18 lab=vss}
T {R1P and R1N, 540 kohm: hold the first-stage
common mode at one Vgs and keep the gain near 40.
MLP and MLN, 20/1 at 28 uA, are the mirror
references of MOP and MON.} -800 -470 0 0 0.2 0.2 {}

T {Output stage} 0 -940 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -850 0 0 {name=MSP L=1 W=104 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -850 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 120 -880 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 120 -850 0 1 {name=l21 lab=vdd}
T {MSP and MSN: 13 x MB, 125 uA,
60 uA above the 63 uA signal peak} 150 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -600 0 0 {name=MOP L=1 W=60 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -600 0 0 {name=l22 lab=x1p}
C {lab_pin.sym} 120 -570 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 -600 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=MCP L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l25 lab=cmfb}
C {lab_pin.sym} 220 -570 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 220 -600 0 1 {name=l27 lab=vss}
N 120 -820 120 -720 {lab=outp}
N 120 -720 120 -630 {lab=outp}
N 120 -720 220 -720 {lab=outp}
N 220 -720 220 -630 {lab=outp}
N 220 -720 320 -720 {lab=outp}
N 320 -720 420 -720 {lab=outp}
C {lab_pin.sym} 420 -720 0 1 {name=l28 lab=outp}
C {sky130_fd_pr/res_high_po.sym} 320 -690 0 0 {name=RZP W=2.85 L=14.76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -690 0 0 {name=l29 lab=vss}
N 320 -660 320 -630 {lab=zcp}
C {lab_pin.sym} 320 -660 0 1 {name=l30 lab=zcp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -600 0 0 {name=CCP W=26 L=26 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 320 -570 0 1 {name=l31 lab=x1p}
C {capa.sym} 420 -600 0 0 {name=Cwop m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 420 -630 0 1 {name=l32 lab=outp}
C {lab_pin.sym} 420 -570 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -850 0 0 {name=MSN L=1 W=104 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -850 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 620 -880 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -850 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=MON L=1 W=60 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l37 lab=x1n}
C {lab_pin.sym} 620 -570 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 620 -600 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -600 0 0 {name=MCN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -600 0 0 {name=l40 lab=cmfb}
C {lab_pin.sym} 720 -570 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 720 -600 0 1 {name=l42 lab=vss}
N 620 -820 620 -720 {lab=outn}
N 620 -720 620 -630 {lab=outn}
N 620 -720 720 -720 {lab=outn}
N 720 -720 720 -630 {lab=outn}
N 720 -720 820 -720 {lab=outn}
N 820 -720 920 -720 {lab=outn}
C {lab_pin.sym} 920 -720 0 1 {name=l43 lab=outn}
C {sky130_fd_pr/res_high_po.sym} 820 -690 0 0 {name=RZN W=2.85 L=14.76 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -690 0 0 {name=l44 lab=vss}
N 820 -660 820 -630 {lab=zcn}
C {lab_pin.sym} 820 -660 0 1 {name=l45 lab=zcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -600 0 0 {name=CCN W=26 L=26 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 820 -570 0 1 {name=l46 lab=x1n}
C {capa.sym} 920 -600 0 0 {name=Cwon m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 920 -630 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 920 -570 0 1 {name=l48 lab=vss}
T {MOP and MON: 3 x MLP, 83 uA, gm 1.3 mS into Rf.
MCP and MCN: 8 x MELA, 39 uA. The short gate keeps the
cmfb pole above the common-mode unity-gain frequency.
CCP and CCN: 1.37 pF, differential loop near 31 MHz.
RZP and RZN: 1.8 kohm, Miller zero in the left half-plane.
Cwop and Cwon: wire load estimates.} 0 -500 0 0 0.2 0.2 {}

T {CMFB} 1100 -940 0 0 0.4 0.4 {}
T {The outputs are sensed by RCP and RCN. The error pair drives the gates of MCP and MCN.} 1100 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -830 0 0 {name=RCP W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -860 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 1100 -830 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -830 0 1 {name=RCN W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -860 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1220 -830 0 1 {name=l52 lab=vss}
N 1120 -800 1120 -780 {lab=cms}
N 1120 -780 1160 -780 {lab=cms}
N 1160 -780 1200 -780 {lab=cms}
N 1200 -780 1200 -800 {lab=cms}
C {lab_pin.sym} 1160 -780 0 0 {name=l53 lab=cms}
T {36 kohm each, 72 kohm
across the outputs
against 2.9 kohm Rf} 1100 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -850 0 0 {name=MET1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -850 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 1420 -880 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 -850 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -850 0 1 {name=MET2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -850 0 1 {name=l57 lab=ib}
C {lab_pin.sym} 1540 -880 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1540 -850 0 0 {name=l59 lab=vdd}
T {5 uA each} 1600 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -700 0 0 {name=MEA L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -700 0 0 {name=l60 lab=cms}
C {lab_pin.sym} 1420 -700 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 -700 0 1 {name=MEB L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 -700 0 1 {name=l62 lab=vcm}
C {lab_pin.sym} 1540 -700 0 0 {name=l63 lab=vdd}
N 1420 -820 1420 -775 {lab=sea}
N 1420 -775 1420 -730 {lab=sea}
N 1540 -820 1540 -775 {lab=seb}
N 1540 -775 1540 -730 {lab=seb}
C {sky130_fd_pr/res_high_po.sym} 1480 -775 3 0 {name=RED W=0.35 L=31 model=res_high_po spiceprefix=X mult=1}
N 1420 -775 1450 -775 {lab=sea}
N 1510 -775 1540 -775 {lab=seb}
C {lab_pin.sym} 1420 -775 0 0 {name=l172 lab=sea}
C {lab_pin.sym} 1540 -775 0 1 {name=l173 lab=seb}
C {lab_pin.sym} 1480 -755 0 0 {name=l64 lab=vss}
T {RED, 32 kohm: degeneration that
halves the error gain and carries
no DC current} 1600 -800 0 0 0.2 0.2 {}
N 1420 -670 1420 -620 {lab=cme}
N 1420 -620 1420 -590 {lab=cme}
N 1420 -620 1480 -620 {lab=cme}
N 1480 -620 1480 -560 {lab=cme}
N 1540 -670 1540 -620 {lab=cmfb}
N 1540 -620 1540 -590 {lab=cmfb}
N 1540 -620 1640 -620 {lab=cmfb}
C {lab_pin.sym} 1420 -620 0 0 {name=l65 lab=cme}
C {lab_pin.sym} 1640 -620 0 1 {name=l66 lab=cmfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 -560 0 1 {name=MELA L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -560 0 0 {name=MELB L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1460 -560 1480 -560 {lab=cme}
N 1480 -560 1500 -560 {lab=cme}
C {lab_pin.sym} 1420 -530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 -560 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1540 -530 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1540 -560 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -560 0 0 {name=RE W=0.35 L=128 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -590 0 1 {name=l71 lab=cmfb}
C {lab_pin.sym} 1680 -530 0 1 {name=l72 lab=cme}
C {lab_pin.sym} 1660 -560 0 0 {name=l73 lab=vss}
T {MEA and MEB: 4/1 at 5 uA.
MELA and MELB, 0.5/0.5 at 5 uA: the reference of MCP and MCN.
RE, 128 kohm: common-mode loop gain 26 dB. It also gives cmfb
0.6 V of range. With less, the outputs can settle near 1.4 V
with the input pair starved, a second stable state.} 1100 -490 0 0 0.2 0.2 {}

T {Servo} -800 -340 0 0 0.4 0.4 {}
T {A C-R-C network from the outputs (RIP and RIN, CS1 and CS2 with RM) into a two-stage
fully differential amplifier, fed back into the TIA inputs through RSP and RSN. It sets
the second-order high-pass at f0 near 20 kHz and Q 0.7.} -800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -180 0 0 {name=MST L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -180 0 0 {name=l74 lab=ib}
C {lab_pin.sym} -540 -210 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -540 -180 0 1 {name=l76 lab=vdd}
T {5 uA tail} -510 -210 0 0 0.2 0.2 {}
N -540 -150 -540 -110 {lab=tails}
N -640 -110 -540 -110 {lab=tails}
N -540 -110 -440 -110 {lab=tails}
N -640 -110 -640 -80 {lab=tails}
N -440 -110 -440 -80 {lab=tails}
C {lab_pin.sym} -540 -110 0 1 {name=l171 lab=tails}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -660 -50 0 0 {name=MSIP L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -50 0 1 {name=MSIN L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -50 0 0 {name=l77 lab=sxp}
C {lab_pin.sym} -400 -50 0 1 {name=l78 lab=sxn}
C {lab_pin.sym} -640 -50 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -440 -50 0 0 {name=l80 lab=vdd}
T {8/2 at 2.5 uA, gm 28 uS} -380 -80 0 0 0.2 0.2 {}
N -640 -20 -640 20 {lab=s1p}
N -640 20 -640 60 {lab=s1p}
N -440 -20 -440 20 {lab=s1n}
N -440 20 -440 60 {lab=s1n}
N -640 20 -560 20 {lab=s1p}
N -520 20 -440 20 {lab=s1n}
C {lab_pin.sym} -640 20 0 0 {name=l81 lab=s1p}
C {lab_pin.sym} -440 20 0 1 {name=l82 lab=s1n}
C {sky130_fd_pr/res_high_po.sym} -560 50 0 0 {name=RS1P W=0.35 L=3230 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -520 50 0 1 {name=RS1N W=0.35 L=3230 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -580 50 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -500 50 0 1 {name=l84 lab=vss}
N -560 80 -540 80 {lab=scm}
N -540 80 -520 80 {lab=scm}
N -540 80 -540 150 {lab=scm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 90 0 0 {name=MSLP L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 90 0 1 {name=MSLN L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -680 90 -680 150 {lab=scm}
N -680 150 -540 150 {lab=scm}
N -540 150 -400 150 {lab=scm}
N -400 150 -400 90 {lab=scm}
C {lab_pin.sym} -540 150 0 1 {name=l85 lab=scm}
C {lab_pin.sym} -640 120 0 1 {name=l86 lab=vss}
C {lab_pin.sym} -640 90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -440 120 0 0 {name=l88 lab=vss}
C {lab_pin.sym} -440 90 0 0 {name=l89 lab=vss}
T {MSLP and MSLN: 2/4 at 2.5 uA, long for output resistance.
RS1P and RS1N, 3.2 Mohm, set the first-stage common
mode and a servo DC loop gain of 29 dB.} -800 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -180 0 0 {name=MSSP L=1 W=28 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -180 0 0 {name=l90 lab=ib}
C {lab_pin.sym} -180 -210 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -180 -180 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -20 0 0 {name=MSOP L=4 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 -20 0 0 {name=l93 lab=s1p}
C {lab_pin.sym} -180 10 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -180 -20 0 1 {name=l95 lab=vss}
N -180 -150 -180 -100 {lab=syp}
N -180 -100 -180 -50 {lab=syp}
N -180 -100 -100 -100 {lab=syp}
C {lab_pin.sym} -100 -100 0 1 {name=l96 lab=syp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -180 0 0 {name=MSSN L=1 W=28 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -180 0 0 {name=l97 lab=ib}
C {lab_pin.sym} 120 -210 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 120 -180 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -20 0 0 {name=MSON L=4 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 80 -20 0 0 {name=l100 lab=s1n}
C {lab_pin.sym} 120 10 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 120 -20 0 1 {name=l102 lab=vss}
N 120 -150 120 -100 {lab=syn}
N 120 -100 120 -50 {lab=syn}
N 120 -100 200 -100 {lab=syn}
C {lab_pin.sym} 200 -100 0 1 {name=l103 lab=syn}
T {MSSP and MSSN: 3.5 x MB, 35 uA.
MSOP and MSON: 12 x MSLP, 33 uA. The servo
output common mode follows from the RSP
and RSN load, because it has no CMFB. The
2 uA surplus flows out into RSP and RSN and
keeps syp and syn near 0.54 V at ss, so MSOP
and MSON keep their Vds when the servo sinks
a mismatch offset.} -240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -70 0 0 {name=RSZP W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -100 0 1 {name=l104 lab=syp}
C {lab_pin.sym} 320 -40 0 1 {name=l105 lab=szp}
C {lab_pin.sym} 300 -70 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 30 0 0 {name=CSCP[3:0] W=21.42 L=21.42 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 320 0 0 1 {name=l107 lab=szp}
C {lab_pin.sym} 320 60 0 1 {name=l108 lab=s1p}
C {sky130_fd_pr/res_high_po.sym} 480 -70 0 0 {name=RSZN W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -100 0 1 {name=l109 lab=syn}
C {lab_pin.sym} 480 -40 0 1 {name=l110 lab=szn}
C {lab_pin.sym} 460 -70 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 30 0 0 {name=CSCN[3:0] W=21.42 L=21.42 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 480 0 0 1 {name=l112 lab=szn}
C {lab_pin.sym} 480 60 0 1 {name=l113 lab=s1n}
T {Miller compensation, 3.7 pF as four units
and 10.7 kohm: servo loop near 0.9 MHz
with 116 degrees at tt} 280 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -640 330 0 0 {name=RIP[7:0] W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -640 300 0 0 {name=l114 lab=outp,sip1,sip2,sip3,sip4,sip5,sip6,sip7}
C {lab_pin.sym} -660 330 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -640 470 0 0 {name=RIN[7:0] W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -640 440 0 0 {name=l116 lab=outn,sin1,sin2,sin3,sin4,sin5,sin6,sin7}
C {lab_pin.sym} -660 470 0 0 {name=l117 lab=vss}
T {RIP and RIN: strings of eight
205 kohm units, shorted down
to 1, 2 or 4 of them by MGSP
and MGSN (Gain select)} -800 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -640 360 0 1 {name=l118 lab=sip1,sip2,sip3,sip4,sip5,sip6,sip7,sxp}
C {lab_pin.sym} -640 500 0 1 {name=l119 lab=sin1,sin2,sin3,sin4,sin5,sin6,sin7,sxn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 330 3 0 {name=CS1P[3:0] W=24.42 L=24.42 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 330 3 0 {name=CS2P[3:0] W=24.42 L=24.42 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 470 3 0 {name=CS1N[3:0] W=24.42 L=24.42 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 470 3 0 {name=CS2N[3:0] W=24.42 L=24.42 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} -450 330 0 0 {name=l120 lab=sxp}
C {lab_pin.sym} -450 470 0 0 {name=l121 lab=sxn}
N -390 330 -360 330 {lab=midp}
N -360 330 -330 330 {lab=midp}
N -390 470 -360 470 {lab=midn}
N -360 470 -330 470 {lab=midn}
C {lab_pin.sym} -270 330 0 1 {name=l122 lab=syn}
C {lab_pin.sym} -270 470 0 1 {name=l123 lab=syp}
N -360 330 -360 350 {lab=midp}
N -360 350 -360 370 {lab=midp}
N -360 470 -360 450 {lab=midn}
N -360 450 -360 430 {lab=midn}
C {sky130_fd_pr/res_high_po.sym} -360 400 0 0 {name=RM W=0.35 L=2020 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -380 400 0 0 {name=l124 lab=vss}
C {lab_pin.sym} -360 350 0 1 {name=l125 lab=midp}
C {lab_pin.sym} -360 450 0 1 {name=l126 lab=midn}
T {4.8 pF each as four units.
With RIP and RM they set f0
and Q. RM, 2.0 Mohm, is the
shunt of both networks.} -240 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 330 0 0 {name=RSP W=1.41 L=128.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 300 0 1 {name=l127 lab=syp}
C {lab_pin.sym} 0 360 0 1 {name=l128 lab=inp}
C {lab_pin.sym} -20 330 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 470 0 0 {name=RSN W=1.41 L=128.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 440 0 1 {name=l130 lab=syn}
C {lab_pin.sym} 0 500 0 1 {name=l131 lab=inn}
C {lab_pin.sym} -20 470 0 0 {name=l132 lab=vss}
T {30 kohm at the kit's 1.41 um width.
3 uA of offset costs 90 mV of
servo swing.} 40 380 0 0 0.2 0.2 {}

T {Settle switches} 800 -340 0 0 0.4 0.4 {}
T {settle shorts the servo capacitors. It reaches the switches through two inverters on
the TIA's vdd and vss, so no switch gate sees the pin. The switches are plain NMOS,
because the nodes they join sit near 0.5 V.} 800 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=MWIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MWIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 880 -180 880 -130 {lab=settle}
N 880 -130 880 -80 {lab=settle}
N 840 -130 880 -130 {lab=settle}
N 920 -150 920 -130 {lab=settleb}
N 920 -130 920 -110 {lab=settleb}
N 920 -130 980 -130 {lab=settleb}
C {lab_pin.sym} 840 -130 0 0 {name=l133 lab=settle}
C {lab_pin.sym} 920 -210 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 920 -180 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 920 -80 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -180 0 0 {name=MWIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -80 0 0 {name=MWIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 -180 1020 -130 {lab=settleb}
N 1020 -130 1020 -80 {lab=settleb}
N 980 -130 1020 -130 {lab=settleb}
N 1060 -150 1060 -130 {lab=settlei}
N 1060 -130 1060 -110 {lab=settlei}
N 1060 -130 1120 -130 {lab=settlei}
C {lab_pin.sym} 980 -130 0 1 {name=l138 lab=settleb}
C {lab_pin.sym} 1120 -130 0 1 {name=l139 lab=settlei}
C {lab_pin.sym} 1060 -210 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1060 -180 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1060 -80 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1060 -50 0 1 {name=l143 lab=vss}
T {static logic, P 1/0.15
and N 0.42/0.15} 1140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MW1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 60 0 0 {name=l144 lab=settlei}
C {lab_pin.sym} 920 30 0 1 {name=l145 lab=sxp}
C {lab_pin.sym} 920 90 0 1 {name=l146 lab=midp}
C {lab_pin.sym} 920 60 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 60 0 0 {name=MW2P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 60 0 0 {name=l148 lab=settlei}
C {lab_pin.sym} 1060 30 0 1 {name=l149 lab=midp}
C {lab_pin.sym} 1060 90 0 1 {name=l150 lab=syn}
C {lab_pin.sym} 1060 60 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 60 0 0 {name=MW1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 60 0 0 {name=l152 lab=settlei}
C {lab_pin.sym} 1200 30 0 1 {name=l153 lab=sxn}
C {lab_pin.sym} 1200 90 0 1 {name=l154 lab=midn}
C {lab_pin.sym} 1200 60 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 60 0 0 {name=MW2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 60 0 0 {name=l156 lab=settlei}
C {lab_pin.sym} 1340 30 0 1 {name=l157 lab=midn}
C {lab_pin.sym} 1340 90 0 1 {name=l158 lab=syp}
C {lab_pin.sym} 1340 60 0 1 {name=l159 lab=vss}
T {1/0.15, 2 kohm at ss} 900 120 0 0 0.2 0.2 {}

T {Feedback network} 800 230 0 0 0.4 0.4 {}
T {Each side is eight identical branches, one Rf unit with one Cf unit, each with its own
switch at the virtual-ground end, where the voltage barely moves. Codes 0 to 3 turn on 8, 4,
2 and 1 branches, so the transimpedance doubles a code while every branch keeps its own pole
near 6.2 MHz. A switch's 160 ohm adds the same error to every branch, so the ratios hold.
Both sides' branches are drawn as one common-centroid array of 16.} 800 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=Rfp[7:0] W=2.85 L=206.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=Cfp[7:0] W=23.23 L=23.23 MF=1 spiceprefix=X model=cap_mim_m3_1}
N 840 370 900 370 {lab=outp}
N 900 370 1000 370 {lab=outp}
C {lab_pin.sym} 840 370 0 0 {name=l160 lab=outp}
C {lab_pin.sym} 900 430 0 0 {name=l161 lab=fbp7,fbp6,fbp5,fbp4,fbp3,fbp2,fbp1,fbp0}
C {lab_pin.sym} 880 400 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1000 430 0 1 {name=l174 lab=fbp7,fbp6,fbp5,fbp4,fbp3,fbp2,fbp1,fbp0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 520 0 0 {name=MGFP[7:0] L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 490 0 1 {name=l175 lab=fbp7,fbp6,fbp5,fbp4,fbp3,fbp2,fbp1,fbp0}
C {lab_pin.sym} 900 520 0 0 {name=l176 lab=son0,son0,son0,son0,son1,son1,son2,vdd}
C {lab_pin.sym} 940 550 0 1 {name=l177 lab=inp}
C {lab_pin.sym} 940 520 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=Rfn[7:0] W=2.85 L=206.4 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=Cfn[7:0] W=23.23 L=23.23 MF=1 spiceprefix=X model=cap_mim_m3_1}
N 1140 370 1200 370 {lab=outn}
N 1200 370 1300 370 {lab=outn}
C {lab_pin.sym} 1140 370 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 1200 430 0 0 {name=l164 lab=fbn7,fbn6,fbn5,fbn4,fbn3,fbn2,fbn1,fbn0}
C {lab_pin.sym} 1180 400 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1300 430 0 1 {name=l179 lab=fbn7,fbn6,fbn5,fbn4,fbn3,fbn2,fbn1,fbn0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 520 0 0 {name=MGFN[7:0] L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 490 0 1 {name=l180 lab=fbn7,fbn6,fbn5,fbn4,fbn3,fbn2,fbn1,fbn0}
C {lab_pin.sym} 1200 520 0 0 {name=l181 lab=son0,son0,son0,son0,son1,son1,son2,vdd}
C {lab_pin.sym} 1240 550 0 1 {name=l182 lab=inn}
C {lab_pin.sym} 1240 520 0 1 {name=l183 lab=vss}
T {Rf units 23.7 kohm at 2.85 um, eight
in parallel with their switches give
2.98 kohm at code 0. Cf units 1.09 pF
(23.23 um), an eighth of the 8.75 pF
before, so each branch keeps Rf Cf.
Switches 8/0.15 lvt, 160 ohm at tt
with the source near 0.54 V.} 800 590 0 0 0.2 0.2 {}
C {capa.sym} 1440 400 0 0 {name=Cwip m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 370 0 1 {name=l166 lab=inp}
C {lab_pin.sym} 1440 430 0 1 {name=l167 lab=vss}
C {capa.sym} 1540 400 0 0 {name=Cwin m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 370 0 1 {name=l168 lab=inn}
C {lab_pin.sym} 1540 430 0 1 {name=l169 lab=vss}
T {wire loads} 1440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 650 0 0 {name=MGSP[2:0] L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -540 620 0 1 {name=l184 lab=sip4,sip2,sip1}
C {lab_pin.sym} -580 650 0 0 {name=l185 lab=son2,son1,son0}
C {lab_pin.sym} -540 680 0 1 {name=l186 lab=sxp,sip4,sip2}
C {lab_pin.sym} -540 650 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 650 0 0 {name=MGSN[2:0] L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -340 620 0 1 {name=l188 lab=sin4,sin2,sin1}
C {lab_pin.sym} -380 650 0 0 {name=l189 lab=son2,son1,son0}
C {lab_pin.sym} -340 680 0 1 {name=l190 lab=sxn,sin4,sin2}
C {lab_pin.sym} -340 650 0 1 {name=l191 lab=vss}
T {MGSP and MGSN, 4/0.15 lvt, 320 ohm at tt: the string
carries almost no current, so their three in series
at code 0 move f0 by about 0.2%. They sit at the
servo's input end, which is a virtual ground.} -800 720 0 0 0.2 0.2 {}

T {Gain select} 1600 -340 0 0 0.4 0.4 {}
T {g0 and g1 each pass two inverters on the TIA's vdd and vss. The decoded gates turn on
son2 below code 3, son1 below code 2 and son0 at code 0 only, and these drive both the
Rf branch switches and the servo string switches.} 1600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=MGI0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -150 0 0 {name=l192 lab=g0}
C {lab_pin.sym} 1720 -180 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1720 -150 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1720 -120 0 1 {name=l195 lab=g0b}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=MGI0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -50 0 0 {name=l196 lab=g0}
C {lab_pin.sym} 1720 -80 0 1 {name=l197 lab=g0b}
C {lab_pin.sym} 1720 -20 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1720 -50 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -150 0 0 {name=MGB0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 -150 0 0 {name=l200 lab=g0b}
C {lab_pin.sym} 1870 -180 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1870 -150 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1870 -120 0 1 {name=l203 lab=g0i}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -50 0 0 {name=MGB0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 -50 0 0 {name=l204 lab=g0b}
C {lab_pin.sym} 1870 -80 0 1 {name=l205 lab=g0i}
C {lab_pin.sym} 1870 -20 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1870 -50 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MGI1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l208 lab=g1}
C {lab_pin.sym} 1720 70 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 1720 130 0 1 {name=l211 lab=g1b}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MGI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l212 lab=g1}
C {lab_pin.sym} 1720 170 0 1 {name=l213 lab=g1b}
C {lab_pin.sym} 1720 230 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1850 100 0 0 {name=MGB1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 100 0 0 {name=l216 lab=g1b}
C {lab_pin.sym} 1870 70 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1870 100 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 1870 130 0 1 {name=l219 lab=g1i}
C {sky130_fd_pr/nfet_01v8.sym} 1850 200 0 0 {name=MGB1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 200 0 0 {name=l220 lab=g1b}
C {lab_pin.sym} 1870 170 0 1 {name=l221 lab=g1i}
C {lab_pin.sym} 1870 230 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1870 200 0 1 {name=l223 lab=vss}
T {input pairs, P 1/0.15 and N 0.42/0.15} 1680 260 0 0 0.2 0.2 {}

T {son2, NAND} 2040 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -250 0 0 {name=MGA1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -250 0 0 {name=l224 lab=g0i}
C {lab_pin.sym} 2070 -280 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2070 -250 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 2070 -220 0 1 {name=l227 lab=son2}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -250 0 0 {name=MGA2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2130 -250 0 0 {name=l228 lab=g1i}
C {lab_pin.sym} 2170 -280 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2170 -250 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 2170 -220 0 1 {name=l231 lab=son2}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -150 0 0 {name=MGA1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -150 0 0 {name=l232 lab=g0i}
C {lab_pin.sym} 2070 -180 0 1 {name=l233 lab=son2}
C {lab_pin.sym} 2070 -120 0 1 {name=l234 lab=gnand}
C {lab_pin.sym} 2070 -150 0 1 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -50 0 0 {name=MGA2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 -50 0 0 {name=l236 lab=g1i}
C {lab_pin.sym} 2070 -80 0 1 {name=l237 lab=gnand}
C {lab_pin.sym} 2070 -20 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 2070 -50 0 1 {name=l239 lab=vss}

T {son1} 2340 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -250 0 0 {name=MGD1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2330 -250 0 0 {name=l240 lab=g1i}
C {lab_pin.sym} 2370 -280 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2370 -250 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 2370 -220 0 1 {name=l243 lab=son1}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -150 0 0 {name=MGD1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2330 -150 0 0 {name=l244 lab=g1i}
C {lab_pin.sym} 2370 -180 0 1 {name=l245 lab=son1}
C {lab_pin.sym} 2370 -120 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2370 -150 0 1 {name=l247 lab=vss}

T {son0, NOR} 2040 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2050 150 0 0 {name=MGO1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 150 0 0 {name=l248 lab=g0i}
C {lab_pin.sym} 2070 120 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 2070 150 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 2070 180 0 1 {name=l251 lab=gnor}
C {sky130_fd_pr/pfet_01v8.sym} 2050 250 0 0 {name=MGO2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 250 0 0 {name=l252 lab=g1i}
C {lab_pin.sym} 2070 220 0 1 {name=l253 lab=gnor}
C {lab_pin.sym} 2070 250 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 2070 280 0 1 {name=l255 lab=son0}
C {sky130_fd_pr/nfet_01v8.sym} 2050 350 0 0 {name=MGO1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2030 350 0 0 {name=l256 lab=g0i}
C {lab_pin.sym} 2070 320 0 1 {name=l257 lab=son0}
C {lab_pin.sym} 2070 380 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 2070 350 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 350 0 0 {name=MGO2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2130 350 0 0 {name=l260 lab=g1i}
C {lab_pin.sym} 2170 320 0 1 {name=l261 lab=son0}
C {lab_pin.sym} 2170 380 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2170 350 0 1 {name=l263 lab=vss}
T {Series devices at twice the width} 2040 410 0 0 0.2 0.2 {}

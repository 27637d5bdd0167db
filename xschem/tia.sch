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
C {sky130_fd_pr/res_high_po.sym} -640 330 0 0 {name=RIP W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -640 300 0 0 {name=l114 lab=outp}
C {lab_pin.sym} -660 330 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -640 470 0 0 {name=RIN W=0.35 L=205 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -640 440 0 0 {name=l116 lab=outn}
C {lab_pin.sym} -660 470 0 0 {name=l117 lab=vss}
T {205 kohm} -620 260 0 0 0.2 0.2 {}
N -640 360 -560 360 {lab=sxp}
N -640 500 -560 500 {lab=sxn}
C {lab_pin.sym} -560 360 0 1 {name=l118 lab=sxp}
C {lab_pin.sym} -560 500 0 1 {name=l119 lab=sxn}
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
T {Rf with Cf on each side. Rf is 2.91 kohm at the kit's 2.85 um width and sets the
mid-band transimpedance with the Z mirrors' gain. Cf is 8.75 pF as six units of 26.85 um,
because the MIM generator stops at 30 um. Rf and Cf put the pole near 6.2 MHz.} 800 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 400 0 0 {name=Rfp W=2.85 L=24.87 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=Cfp[5:0] W=26.85 L=26.85 MF=1 spiceprefix=X model=cap_mim_m3_1}
N 840 370 900 370 {lab=outp}
N 900 370 1000 370 {lab=outp}
N 840 430 900 430 {lab=inp}
N 900 430 1000 430 {lab=inp}
C {lab_pin.sym} 840 370 0 0 {name=l160 lab=outp}
C {lab_pin.sym} 840 430 0 0 {name=l161 lab=inp}
C {lab_pin.sym} 880 400 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=Rfn W=2.85 L=24.87 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=Cfn[5:0] W=26.85 L=26.85 MF=1 spiceprefix=X model=cap_mim_m3_1}
N 1140 370 1200 370 {lab=outn}
N 1200 370 1300 370 {lab=outn}
N 1140 430 1200 430 {lab=inn}
N 1200 430 1300 430 {lab=inn}
C {lab_pin.sym} 1140 370 0 0 {name=l163 lab=outn}
C {lab_pin.sym} 1140 430 0 0 {name=l164 lab=inn}
C {lab_pin.sym} 1180 400 0 0 {name=l165 lab=vss}
C {capa.sym} 1440 400 0 0 {name=Cwip m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 370 0 1 {name=l166 lab=inp}
C {lab_pin.sym} 1440 430 0 1 {name=l167 lab=vss}
C {capa.sym} 1540 400 0 0 {name=Cwin m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 370 0 1 {name=l168 lab=inn}
C {lab_pin.sym} 1540 430 0 1 {name=l169 lab=vss}
T {wire loads} 1440 450 0 0 0.2 0.2 {}

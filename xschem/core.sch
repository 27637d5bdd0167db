v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {touchrx core: two class-AB CCIIs, their low-voltage Z mirrors and the balance array of CCII B} -600 -1560 0 0 0.8 0.8 {}
T {MNOA, MNFA, MNOB and MNFB sit in deep n-well with bulk tied to source.
Every device in a signal or bias stack is lvt.
Shifts are set by devices, never by I R, so they follow the MOS corner and temperature.
Wire and well capacitance come from the extracted layout (layout/core.tcl).} -100 -1420 0 0 0.4 0.4 {}
C {iopin.sym} -600 -1420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1390 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -1360 0 0 {name=p3 lab=xa}
C {iopin.sym} -600 -1330 0 0 {name=p4 lab=xb}
C {ipin.sym} -600 -1300 0 0 {name=p5 lab=y}
C {iopin.sym} -600 -1270 0 0 {name=p6 lab=ib}
C {ipin.sym} -600 -1240 0 0 {name=p7 lab=bal0}
C {ipin.sym} -600 -1210 0 0 {name=p8 lab=bal1}
C {ipin.sym} -600 -1180 0 0 {name=p9 lab=bal2}
C {ipin.sym} -600 -1150 0 0 {name=p10 lab=bal3}
C {ipin.sym} -600 -1120 0 0 {name=p11 lab=bal4}
C {opin.sym} -600 -1090 0 0 {name=p12 lab=zp}
C {opin.sym} -600 -1060 0 0 {name=p13 lab=zn}

T {bias} -100 -930 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -750 0 0 {name=MBP L=1.25 W=120 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -720 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 -750 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -780 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -750 0 1 {name=l4 lab=vdd}
T {ib diode, 10 uA
wide so that every copy
keeps a low Vdsat} -60 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -750 0 0 {name=MBPN L=1.25 W=120 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -720 0 1 {name=l5 lab=nb}
C {lab_pin.sym} 480 -750 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 520 -780 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 -750 0 1 {name=l8 lab=vdd}
T {10 uA into MBN} 440 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -750 0 0 {name=MBN L=2 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -780 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 980 -750 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 1020 -720 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 -750 0 1 {name=l12 lab=vss}
T {NMOS bias diode, 10 uA} 940 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -750 0 0 {name=MBPL L=1.25 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -720 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 1480 -750 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1520 -780 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 -750 0 1 {name=l16 lab=vdd}
T {2.5 uA into MBDN} 1440 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -750 0 0 {name=MBDN L=3 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -780 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1980 -750 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 2020 -720 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 2020 -750 0 1 {name=l20 lab=vss}
T {narrow, long diode in strong inversion,
so dp = vbn - Vgs(MNCF) is one overdrive,
near 0.2 V, and moves with the NMOS
corner and temperature} 1940 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -750 0 0 {name=MBNU L=2 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -780 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 2580 -750 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 2620 -720 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 -750 0 1 {name=l24 lab=vss}
T {2.5 uA out of MBDP} 2540 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -750 0 0 {name=MBDP L=1.1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -720 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 3080 -750 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 3120 -780 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3120 -750 0 1 {name=l28 lab=vdd}
T {the same for vbp, so dn sits one PMOS
overdrive, near 0.35 V, under vdd and
follows the Vdsat of the Z mirrors} 3040 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -750 0 0 {name=CBN W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3700 -780 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 3700 -720 0 1 {name=l30 lab=vss}
T {decouples the
NMOS cascode gates} 3640 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -750 0 0 {name=CBP W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4200 -780 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 4200 -720 0 1 {name=l32 lab=vdd}
T {decouples the
PMOS cascode gates} 4140 -690 0 0 0.3 0.3 {}

T {CCII A} -100 -420 0 0 0.6 0.6 {}
T {error amplifier} -60 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MEYA L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l101 lab=ed_a}
C {lab_pin.sym} -20 -200 0 0 {name=l102 lab=y}
C {lab_pin.sym} 20 -170 0 1 {name=l103 lab=et_a}
C {lab_pin.sym} 20 -200 0 1 {name=l104 lab=vss}
T {input pair, gm/Id 25 at 2.5 uA} -60 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 -200 0 0 {name=MEXA L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 -230 0 1 {name=l105 lab=va_a}
C {lab_pin.sym} 530 -200 0 0 {name=l106 lab=xa}
C {lab_pin.sym} 570 -170 0 1 {name=l107 lab=et_a}
C {lab_pin.sym} 570 -200 0 1 {name=l108 lab=vss}
T {X side of the pair} 490 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=MELDA L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l109 lab=ed_a}
C {lab_pin.sym} 1080 -200 0 0 {name=l110 lab=ed_a}
C {lab_pin.sym} 1120 -230 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1120 -200 0 1 {name=l112 lab=vdd}
T {mirror load} 1040 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 -200 0 0 {name=MELOA L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 -170 0 1 {name=l113 lab=va_a}
C {lab_pin.sym} 1630 -200 0 0 {name=l114 lab=ed_a}
C {lab_pin.sym} 1670 -230 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1670 -200 0 1 {name=l116 lab=vdd}
T {mirror load, output side} 1590 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -200 0 0 {name=META L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l117 lab=et_a}
C {lab_pin.sym} 2180 -200 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 2220 -170 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2220 -200 0 1 {name=l120 lab=vss}
T {5 uA tail} 2140 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 -200 0 0 {name=CCA W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2750 -230 0 1 {name=l121 lab=va_a}
C {lab_pin.sym} 2750 -170 0 1 {name=l122 lab=vss}
T {about 1 pF, sets the
X loop crossover} 2690 -140 0 0 0.3 0.3 {}

T {level-shift followers and output pair} -60 30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MPSA L=1.25 W=90 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l123 lab=gn_a}
C {lab_pin.sym} -20 150 0 0 {name=l124 lab=ib}
C {lab_pin.sym} 20 120 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l126 lab=vdd}
T {7.5 uA, wide for a low Vdsat,
because gn comes within 0.14 V
of vdd at fs, -20 C, 1.71 V} -60 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 150 0 0 {name=MPFA L=1 W=26 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 180 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 530 150 0 0 {name=l128 lab=va_a}
C {lab_pin.sym} 570 120 0 1 {name=l129 lab=gn_a}
C {lab_pin.sym} 570 150 0 1 {name=l130 lab=gn_a}
T {follower, own n-well at gn,
sets the idle current with MPOA} 490 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 150 0 0 {name=MNFA L=1 W=26 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1080 150 0 0 {name=l132 lab=va_a}
C {lab_pin.sym} 1120 180 0 1 {name=l133 lab=gp_a}
C {lab_pin.sym} 1120 150 0 1 {name=l134 lab=gp_a}
T {follower, deep n-well,
scaled from MNOA} 1040 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 150 0 0 {name=MNSA L=2 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 120 0 1 {name=l135 lab=gp_a}
C {lab_pin.sym} 1630 150 0 0 {name=l136 lab=nb}
C {lab_pin.sym} 1670 180 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1670 150 0 1 {name=l138 lab=vss}
T {7.5 uA follower sink} 1590 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 150 0 0 {name=MNOA L=1 W=200 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=l139 lab=dn_a}
C {lab_pin.sym} 2180 150 0 0 {name=l140 lab=gn_a}
C {lab_pin.sym} 2220 180 0 1 {name=l141 lab=xa}
C {lab_pin.sym} 2220 150 0 1 {name=l142 lab=xa}
T {output NMOS, deep n-well with
bulk at X, gm/Id 20 at 50 uA} 2140 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2750 150 0 0 {name=MPOA L=1 W=200 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2770 180 0 1 {name=l143 lab=dp_a}
C {lab_pin.sym} 2730 150 0 0 {name=l144 lab=gp_a}
C {lab_pin.sym} 2770 120 0 1 {name=l145 lab=xa}
C {lab_pin.sym} 2770 150 0 1 {name=l146 lab=xa}
T {output PMOS, bulk at X.
200/1 keeps gp above its sink} 2690 210 0 0 0.3 0.3 {}

T {upper mirror input, a flipped follower with a gate shift} -60 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPCFA L=0.5 W=60 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l147 lab=pl_a}
C {lab_pin.sym} -20 500 0 0 {name=l148 lab=vbp}
C {lab_pin.sym} 20 470 0 1 {name=l149 lab=dn_a}
C {lab_pin.sym} 20 500 0 1 {name=l150 lab=vdd}
T {flipped follower, holds dn
near vbp + Vgs} -60 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 500 0 0 {name=MNCSA L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 470 0 1 {name=l151 lab=pl_a}
C {lab_pin.sym} 530 500 0 0 {name=l152 lab=nb}
C {lab_pin.sym} 570 530 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 570 500 0 1 {name=l154 lab=vss}
T {5 uA, shared by MPCFA
and the shift} 490 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 500 0 0 {name=MPSHA L=1.25 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=l155 lab=pg_a}
C {lab_pin.sym} 1080 500 0 0 {name=l156 lab=ib}
C {lab_pin.sym} 1120 470 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1120 500 0 1 {name=l158 lab=vdd}
T {2.5 uA through MNGSA} 1040 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 500 0 0 {name=MNGSA L=1.25 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 470 0 1 {name=l159 lab=pg_a}
C {lab_pin.sym} 1630 500 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1670 530 0 1 {name=l161 lab=pl_a}
C {lab_pin.sym} 1670 500 0 1 {name=l162 lab=vss}
T {gate shift, pg over pl. Where the
mirror's Vgs is small (ff, hot) it
saturates and holds pl at vdd - Vgs,
so MPCFA keeps its Vds. Where the
Vgs is large it falls into triode.} 1590 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 500 0 0 {name=CSPA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 470 0 1 {name=l163 lab=pl_a}
C {lab_pin.sym} 2200 530 0 1 {name=l164 lab=pg_a}
T {about 1.8 pF across the shift,
keeps the Z+ pole near 50 MHz} 2140 560 0 0 0.3 0.3 {}

T {lower mirror input and the shift of the Z- inverting diode} -60 730 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MNCFA L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l165 lab=ng_a}
C {lab_pin.sym} -20 850 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} 20 880 0 1 {name=l167 lab=dp_a}
C {lab_pin.sym} 20 850 0 1 {name=l168 lab=vss}
T {flipped follower, holds dp
near vbn - Vgs} -60 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 850 0 0 {name=MPCSA L=1.25 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 880 0 1 {name=l169 lab=ng_a}
C {lab_pin.sym} 530 850 0 0 {name=l170 lab=ib}
C {lab_pin.sym} 570 820 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 570 850 0 1 {name=l172 lab=vdd}
T {2.5 uA through MNCFA} 490 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 850 0 0 {name=MPSDA L=1.25 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 880 0 1 {name=l173 lab=q2_a}
C {lab_pin.sym} 1080 850 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 1120 820 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1120 850 0 1 {name=l176 lab=vdd}
T {2.5 uA through MNGDA} 1040 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 850 0 0 {name=MNGDA L=1.25 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 820 0 1 {name=l177 lab=q2_a}
C {lab_pin.sym} 1630 850 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1670 880 0 1 {name=l179 lab=ql_a}
C {lab_pin.sym} 1670 850 0 1 {name=l180 lab=vss}
T {gate shift, q2 over ql,
as MNGSA, for MPKDA} 1590 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 850 0 0 {name=MNSDA L=2 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 820 0 1 {name=l181 lab=ql_a}
C {lab_pin.sym} 2180 850 0 0 {name=l182 lab=nb}
C {lab_pin.sym} 2220 880 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2220 850 0 1 {name=l184 lab=vss}
T {takes the shift current
back out, so MPDIA carries
what its copy carries} 2140 910 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 850 0 0 {name=CSDA W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2750 820 0 1 {name=l185 lab=ql_a}
C {lab_pin.sym} 2750 880 0 1 {name=l186 lab=q2_a}
T {about 1.8 pF across
the shift} 2690 910 0 0 0.3 0.3 {}

T {CCII B} 3600 -420 0 0 0.6 0.6 {}
T {Device for device as CCII A, with the same sizes and reasons. Its Z+ copies drive zn and its Z- outputs zp.} 3600 -370 0 0 0.3 0.3 {}
T {error amplifier} 3640 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 -200 0 0 {name=MEYB L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 -230 0 1 {name=l201 lab=ed_b}
C {lab_pin.sym} 3680 -200 0 0 {name=l202 lab=y}
C {lab_pin.sym} 3720 -170 0 1 {name=l203 lab=et_b}
C {lab_pin.sym} 3720 -200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 -200 0 0 {name=MEXB L=1 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 -230 0 1 {name=l205 lab=va_b}
C {lab_pin.sym} 4230 -200 0 0 {name=l206 lab=xb}
C {lab_pin.sym} 4270 -170 0 1 {name=l207 lab=et_b}
C {lab_pin.sym} 4270 -200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -200 0 0 {name=MELDB L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 1 {name=l209 lab=ed_b}
C {lab_pin.sym} 4780 -200 0 0 {name=l210 lab=ed_b}
C {lab_pin.sym} 4820 -230 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 4820 -200 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5350 -200 0 0 {name=MELOB L=2 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5370 -170 0 1 {name=l213 lab=va_b}
C {lab_pin.sym} 5330 -200 0 0 {name=l214 lab=ed_b}
C {lab_pin.sym} 5370 -230 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 5370 -200 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5900 -200 0 0 {name=METB L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 -230 0 1 {name=l217 lab=et_b}
C {lab_pin.sym} 5880 -200 0 0 {name=l218 lab=nb}
C {lab_pin.sym} 5920 -170 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 5920 -200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6450 -200 0 0 {name=CCB W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6450 -230 0 1 {name=l221 lab=va_b}
C {lab_pin.sym} 6450 -170 0 1 {name=l222 lab=vss}

T {level-shift followers and output pair} 3640 30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 150 0 0 {name=MPSB L=1.25 W=90 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 180 0 1 {name=l223 lab=gn_b}
C {lab_pin.sym} 3680 150 0 0 {name=l224 lab=ib}
C {lab_pin.sym} 3720 120 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 3720 150 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 150 0 0 {name=MPFB L=1 W=26 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 180 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 4230 150 0 0 {name=l228 lab=va_b}
C {lab_pin.sym} 4270 120 0 1 {name=l229 lab=gn_b}
C {lab_pin.sym} 4270 150 0 1 {name=l230 lab=gn_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 150 0 0 {name=MNFB L=1 W=26 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 120 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 4780 150 0 0 {name=l232 lab=va_b}
C {lab_pin.sym} 4820 180 0 1 {name=l233 lab=gp_b}
C {lab_pin.sym} 4820 150 0 1 {name=l234 lab=gp_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5350 150 0 0 {name=MNSB L=2 W=15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5370 120 0 1 {name=l235 lab=gp_b}
C {lab_pin.sym} 5330 150 0 0 {name=l236 lab=nb}
C {lab_pin.sym} 5370 180 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 5370 150 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5900 150 0 0 {name=MNOB L=1 W=200 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 120 0 1 {name=l239 lab=dn_b}
C {lab_pin.sym} 5880 150 0 0 {name=l240 lab=gn_b}
C {lab_pin.sym} 5920 180 0 1 {name=l241 lab=xb}
C {lab_pin.sym} 5920 150 0 1 {name=l242 lab=xb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6450 150 0 0 {name=MPOB L=1 W=200 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6470 180 0 1 {name=l243 lab=dp_b}
C {lab_pin.sym} 6430 150 0 0 {name=l244 lab=gp_b}
C {lab_pin.sym} 6470 120 0 1 {name=l245 lab=xb}
C {lab_pin.sym} 6470 150 0 1 {name=l246 lab=xb}

T {upper mirror input, a flipped follower with a gate shift} 3640 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 500 0 0 {name=MPCFB L=0.5 W=60 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 530 0 1 {name=l247 lab=pl_b}
C {lab_pin.sym} 3680 500 0 0 {name=l248 lab=vbp}
C {lab_pin.sym} 3720 470 0 1 {name=l249 lab=dn_b}
C {lab_pin.sym} 3720 500 0 1 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 500 0 0 {name=MNCSB L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 470 0 1 {name=l251 lab=pl_b}
C {lab_pin.sym} 4230 500 0 0 {name=l252 lab=nb}
C {lab_pin.sym} 4270 530 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 4270 500 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 500 0 0 {name=MPSHB L=1.25 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 530 0 1 {name=l255 lab=pg_b}
C {lab_pin.sym} 4780 500 0 0 {name=l256 lab=ib}
C {lab_pin.sym} 4820 470 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 4820 500 0 1 {name=l258 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5350 500 0 0 {name=MNGSB L=1.25 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5370 470 0 1 {name=l259 lab=pg_b}
C {lab_pin.sym} 5330 500 0 0 {name=l260 lab=vdd}
C {lab_pin.sym} 5370 530 0 1 {name=l261 lab=pl_b}
C {lab_pin.sym} 5370 500 0 1 {name=l262 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 500 0 0 {name=CSPB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5900 470 0 1 {name=l263 lab=pl_b}
C {lab_pin.sym} 5900 530 0 1 {name=l264 lab=pg_b}

T {lower mirror input and the shift of the Z- inverting diode} 3640 730 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 850 0 0 {name=MNCFB L=0.5 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 820 0 1 {name=l265 lab=ng_b}
C {lab_pin.sym} 3680 850 0 0 {name=l266 lab=vbn}
C {lab_pin.sym} 3720 880 0 1 {name=l267 lab=dp_b}
C {lab_pin.sym} 3720 850 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 850 0 0 {name=MPCSB L=1.25 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 880 0 1 {name=l269 lab=ng_b}
C {lab_pin.sym} 4230 850 0 0 {name=l270 lab=ib}
C {lab_pin.sym} 4270 820 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 4270 850 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 850 0 0 {name=MPSDB L=1.25 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 880 0 1 {name=l273 lab=q2_b}
C {lab_pin.sym} 4780 850 0 0 {name=l274 lab=ib}
C {lab_pin.sym} 4820 820 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 4820 850 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5350 850 0 0 {name=MNGDB L=1.25 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5370 820 0 1 {name=l277 lab=q2_b}
C {lab_pin.sym} 5330 850 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 5370 880 0 1 {name=l279 lab=ql_b}
C {lab_pin.sym} 5370 850 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5900 850 0 0 {name=MNSDB L=2 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 820 0 1 {name=l281 lab=ql_b}
C {lab_pin.sym} 5880 850 0 0 {name=l282 lab=nb}
C {lab_pin.sym} 5920 880 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 5920 850 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6450 850 0 0 {name=CSDB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 6450 820 0 1 {name=l285 lab=ql_b}
C {lab_pin.sym} 6450 880 0 1 {name=l286 lab=q2_b}

T {Z mirrors of A and B} -100 1150 0 0 0.6 0.6 {}
T {Every mirror device is one unit, inputs included, PMOS W/L 200/1.25 and NMOS 170/1.5, each in nf = 8, about 250 um2 for an A-to-B sigma near 0.8%.
The balance units join the inputs, so at code 16 the Z gains sit near 0.957. Copies are cascoded from vbp and vbn so their drains sit where the inputs' do.} -100 1200 0 0 0.3 0.3 {}
T {CCII A} -60 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1450 0 0 {name=MPMIA L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1480 0 1 {name=l301 lab=dn_a}
C {lab_pin.sym} -20 1450 0 0 {name=l302 lab=pg_a}
C {lab_pin.sym} 20 1420 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 20 1450 0 1 {name=l304 lab=vdd}
T {input, takes the output
NMOS drain current} -60 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1450 0 0 {name=MPZPA L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 1480 0 1 {name=l305 lab=cpp_a}
C {lab_pin.sym} 530 1450 0 0 {name=l306 lab=pg_a}
C {lab_pin.sym} 570 1420 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 570 1450 0 1 {name=l308 lab=vdd}
T {Z+ copy} 490 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1450 0 0 {name=MPZMA L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1480 0 1 {name=l309 lab=cpm_a}
C {lab_pin.sym} 1080 1450 0 0 {name=l310 lab=pg_a}
C {lab_pin.sym} 1120 1420 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1120 1450 0 1 {name=l312 lab=vdd}
T {Z- copy into MNDIA} 1040 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 1450 0 0 {name=MPDIA L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 1480 0 1 {name=l313 lab=cpd_a}
C {lab_pin.sym} 1630 1450 0 0 {name=l314 lab=q2_a}
C {lab_pin.sym} 1670 1420 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1670 1450 0 1 {name=l316 lab=vdd}
T {Z- inverting input, takes
the NMOS copy's current} 1590 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1450 0 0 {name=MPZIA L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1480 0 1 {name=l317 lab=cpi_a}
C {lab_pin.sym} 2180 1450 0 0 {name=l318 lab=q2_a}
C {lab_pin.sym} 2220 1420 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 2220 1450 0 1 {name=l320 lab=vdd}
T {Z- output} 2140 1510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 1750 0 0 {name=MPKPA L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 1780 0 1 {name=l321 lab=zp}
C {lab_pin.sym} 530 1750 0 0 {name=l322 lab=vbp}
C {lab_pin.sym} 570 1720 0 1 {name=l323 lab=cpp_a}
C {lab_pin.sym} 570 1750 0 1 {name=l324 lab=vdd}
T {cascode, W/L 880/0.5 nf 16,
wide so that its drop stays small} 490 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1750 0 0 {name=MPKMA L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1780 0 1 {name=l325 lab=q1_a}
C {lab_pin.sym} 1080 1750 0 0 {name=l326 lab=vbp}
C {lab_pin.sym} 1120 1720 0 1 {name=l327 lab=cpm_a}
C {lab_pin.sym} 1120 1750 0 1 {name=l328 lab=vdd}
T {cascode} 1040 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 1750 0 0 {name=MPKDA L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 1780 0 1 {name=l329 lab=ql_a}
C {lab_pin.sym} 1630 1750 0 0 {name=l330 lab=vbp}
C {lab_pin.sym} 1670 1720 0 1 {name=l331 lab=cpd_a}
C {lab_pin.sym} 1670 1750 0 1 {name=l332 lab=vdd}
T {cascode, keeps MPDIA
at the Vds of MPMIA} 1590 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1750 0 0 {name=MPKIA L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1780 0 1 {name=l333 lab=zn}
C {lab_pin.sym} 2180 1750 0 0 {name=l334 lab=vbp}
C {lab_pin.sym} 2220 1720 0 1 {name=l335 lab=cpi_a}
C {lab_pin.sym} 2220 1750 0 1 {name=l336 lab=vdd}
T {cascode} 2140 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2100 0 0 {name=MNMIA L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l337 lab=dp_a}
C {lab_pin.sym} -20 2100 0 0 {name=l338 lab=ng_a}
C {lab_pin.sym} 20 2130 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l340 lab=vss}
T {input, takes the output
PMOS drain current} -60 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 2100 0 0 {name=MNZPA L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 2070 0 1 {name=l341 lab=cnp_a}
C {lab_pin.sym} 530 2100 0 0 {name=l342 lab=ng_a}
C {lab_pin.sym} 570 2130 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 570 2100 0 1 {name=l344 lab=vss}
T {Z+ copy} 490 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 2100 0 0 {name=MNZMA L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 1 {name=l345 lab=cnm_a}
C {lab_pin.sym} 1080 2100 0 0 {name=l346 lab=ng_a}
C {lab_pin.sym} 1120 2130 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1120 2100 0 1 {name=l348 lab=vss}
T {Z- copy into MPDIA} 1040 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 2100 0 0 {name=MNDIA L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 2070 0 1 {name=l349 lab=q1_a}
C {lab_pin.sym} 1630 2100 0 0 {name=l350 lab=q1_a}
C {lab_pin.sym} 1670 2130 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1670 2100 0 1 {name=l352 lab=vss}
T {Z- inverting diode} 1590 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 2100 0 0 {name=MNZIA L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2070 0 1 {name=l353 lab=zn}
C {lab_pin.sym} 2180 2100 0 0 {name=l354 lab=q1_a}
C {lab_pin.sym} 2220 2130 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 2220 2100 0 1 {name=l356 lab=vss}
T {Z- output} 2140 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 2400 0 0 {name=MNKPA L=0.5 W=220 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 2370 0 1 {name=l357 lab=zp}
C {lab_pin.sym} 530 2400 0 0 {name=l358 lab=vbn}
C {lab_pin.sym} 570 2430 0 1 {name=l359 lab=cnp_a}
C {lab_pin.sym} 570 2400 0 1 {name=l360 lab=vss}
T {cascode, W/L 220/0.5 nf 4} 490 2460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 2400 0 0 {name=MNKMA L=0.5 W=220 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 1 {name=l361 lab=ql_a}
C {lab_pin.sym} 1080 2400 0 0 {name=l362 lab=vbn}
C {lab_pin.sym} 1120 2430 0 1 {name=l363 lab=cnm_a}
C {lab_pin.sym} 1120 2400 0 1 {name=l364 lab=vss}
T {cascode} 1040 2460 0 0 0.3 0.3 {}

T {CCII B} 3640 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 1450 0 0 {name=MPMIB L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 1480 0 1 {name=l401 lab=dn_b}
C {lab_pin.sym} 3680 1450 0 0 {name=l402 lab=pg_b}
C {lab_pin.sym} 3720 1420 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 3720 1450 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 1450 0 0 {name=MPZPB L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 1480 0 1 {name=l405 lab=cpp_b}
C {lab_pin.sym} 4230 1450 0 0 {name=l406 lab=pg_b}
C {lab_pin.sym} 4270 1420 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 4270 1450 0 1 {name=l408 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 1450 0 0 {name=MPZMB L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 1480 0 1 {name=l409 lab=cpm_b}
C {lab_pin.sym} 4780 1450 0 0 {name=l410 lab=pg_b}
C {lab_pin.sym} 4820 1420 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 4820 1450 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5350 1450 0 0 {name=MPDIB L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5370 1480 0 1 {name=l413 lab=cpd_b}
C {lab_pin.sym} 5330 1450 0 0 {name=l414 lab=q2_b}
C {lab_pin.sym} 5370 1420 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 5370 1450 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5900 1450 0 0 {name=MPZIB L=1.25 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 1480 0 1 {name=l417 lab=cpi_b}
C {lab_pin.sym} 5880 1450 0 0 {name=l418 lab=q2_b}
C {lab_pin.sym} 5920 1420 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 5920 1450 0 1 {name=l420 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 1750 0 0 {name=MPKPB L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 1780 0 1 {name=l421 lab=zn}
C {lab_pin.sym} 4230 1750 0 0 {name=l422 lab=vbp}
C {lab_pin.sym} 4270 1720 0 1 {name=l423 lab=cpp_b}
C {lab_pin.sym} 4270 1750 0 1 {name=l424 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 1750 0 0 {name=MPKMB L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 1780 0 1 {name=l425 lab=q1_b}
C {lab_pin.sym} 4780 1750 0 0 {name=l426 lab=vbp}
C {lab_pin.sym} 4820 1720 0 1 {name=l427 lab=cpm_b}
C {lab_pin.sym} 4820 1750 0 1 {name=l428 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5350 1750 0 0 {name=MPKDB L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5370 1780 0 1 {name=l429 lab=ql_b}
C {lab_pin.sym} 5330 1750 0 0 {name=l430 lab=vbp}
C {lab_pin.sym} 5370 1720 0 1 {name=l431 lab=cpd_b}
C {lab_pin.sym} 5370 1750 0 1 {name=l432 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5900 1750 0 0 {name=MPKIB L=0.5 W=880 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 1780 0 1 {name=l433 lab=zp}
C {lab_pin.sym} 5880 1750 0 0 {name=l434 lab=vbp}
C {lab_pin.sym} 5920 1720 0 1 {name=l435 lab=cpi_b}
C {lab_pin.sym} 5920 1750 0 1 {name=l436 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 2100 0 0 {name=MNMIB L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3720 2070 0 1 {name=l437 lab=dp_b}
C {lab_pin.sym} 3680 2100 0 0 {name=l438 lab=ng_b}
C {lab_pin.sym} 3720 2130 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 3720 2100 0 1 {name=l440 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 2100 0 0 {name=MNZPB L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 2070 0 1 {name=l441 lab=cnp_b}
C {lab_pin.sym} 4230 2100 0 0 {name=l442 lab=ng_b}
C {lab_pin.sym} 4270 2130 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 4270 2100 0 1 {name=l444 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 2100 0 0 {name=MNZMB L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 2070 0 1 {name=l445 lab=cnm_b}
C {lab_pin.sym} 4780 2100 0 0 {name=l446 lab=ng_b}
C {lab_pin.sym} 4820 2130 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 4820 2100 0 1 {name=l448 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5350 2100 0 0 {name=MNDIB L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5370 2070 0 1 {name=l449 lab=q1_b}
C {lab_pin.sym} 5330 2100 0 0 {name=l450 lab=q1_b}
C {lab_pin.sym} 5370 2130 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 5370 2100 0 1 {name=l452 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5900 2100 0 0 {name=MNZIB L=1.5 W=170 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5920 2070 0 1 {name=l453 lab=zp}
C {lab_pin.sym} 5880 2100 0 0 {name=l454 lab=q1_b}
C {lab_pin.sym} 5920 2130 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 5920 2100 0 1 {name=l456 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4250 2400 0 0 {name=MNKPB L=0.5 W=220 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4270 2370 0 1 {name=l457 lab=zn}
C {lab_pin.sym} 4230 2400 0 0 {name=l458 lab=vbn}
C {lab_pin.sym} 4270 2430 0 1 {name=l459 lab=cnp_b}
C {lab_pin.sym} 4270 2400 0 1 {name=l460 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 2400 0 0 {name=MNKMB L=0.5 W=220 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 2370 0 1 {name=l461 lab=ql_b}
C {lab_pin.sym} 4780 2400 0 0 {name=l462 lab=vbn}
C {lab_pin.sym} 4820 2430 0 1 {name=l463 lab=cnm_b}
C {lab_pin.sym} 4820 2400 0 1 {name=l464 lab=vss}

T {balance twin of A held at code 16} -100 2650 0 0 0.6 0.6 {}
T {B's array with its inputs tied to code 16 (bit 4 high, bits 0 to 3 low), so both conveyors carry the same 15 units on each mirror input.} -100 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2900 0 0 {name=MIP1A[4:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2930 0 1 {name=l501 lab=bb4_a,bb3_a,bb2_a,bb1_a,bb0_a}
C {lab_pin.sym} 280 2900 0 0 {name=l502 lab=vdd,vss,vss,vss,vss}
C {lab_pin.sym} 320 2870 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 320 2900 0 1 {name=l504 lab=vdd}
T {inverter 1, inputs tied} 240 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2900 0 0 {name=MIN1A[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2870 0 1 {name=l505 lab=bb4_a,bb3_a,bb2_a,bb1_a,bb0_a}
C {lab_pin.sym} 1080 2900 0 0 {name=l506 lab=vdd,vss,vss,vss,vss}
C {lab_pin.sym} 1120 2930 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 1120 2900 0 1 {name=l508 lab=vss}
T {inverter 1} 1040 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2900 0 0 {name=MIP2A[4:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 2930 0 1 {name=l509 lab=bt4_a,bt3_a,bt2_a,bt1_a,bt0_a}
C {lab_pin.sym} 1880 2900 0 0 {name=l510 lab=bb4_a,bb3_a,bb2_a,bb1_a,bb0_a}
C {lab_pin.sym} 1920 2870 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 1920 2900 0 1 {name=l512 lab=vdd}
T {inverter 2} 1840 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2900 0 0 {name=MIN2A[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 2870 0 1 {name=l513 lab=bt4_a,bt3_a,bt2_a,bt1_a,bt0_a}
C {lab_pin.sym} 2680 2900 0 0 {name=l514 lab=bb4_a,bb3_a,bb2_a,bb1_a,bb0_a}
C {lab_pin.sym} 2720 2930 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 2720 2900 0 1 {name=l516 lab=vss}
T {inverter 2} 2640 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3250 0 0 {name=MSPPA[4:0] L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 3280 0 1 {name=l517 lab=pg_a}
C {lab_pin.sym} 280 3250 0 0 {name=l518 lab=bt4_a,bt3_a,bt2_a,bt1_a,bt0_a}
C {lab_pin.sym} 320 3220 0 1 {name=l519 lab=pgt4_a,pgt3_a,pgt2_a,pgt1_a,pgt0_a}
C {lab_pin.sym} 320 3250 0 1 {name=l520 lab=vdd}
T {gate switch} 240 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 3250 0 0 {name=MSPUA[4:0] L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 3280 0 1 {name=l521 lab=pgt4_a,pgt3_a,pgt2_a,pgt1_a,pgt0_a}
C {lab_pin.sym} 1080 3250 0 0 {name=l522 lab=bb4_a,bb3_a,bb2_a,bb1_a,bb0_a}
C {lab_pin.sym} 1120 3220 0 1 {name=l523 lab=vdd}
C {lab_pin.sym} 1120 3250 0 1 {name=l524 lab=vdd}
T {pull-up} 1040 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 3250 0 0 {name=MSNNA[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 3220 0 1 {name=l525 lab=ng_a}
C {lab_pin.sym} 1880 3250 0 0 {name=l526 lab=bb4_a,bb3_a,bb2_a,bb1_a,bb0_a}
C {lab_pin.sym} 1920 3280 0 1 {name=l527 lab=ngt4_a,ngt3_a,ngt2_a,ngt1_a,ngt0_a}
C {lab_pin.sym} 1920 3250 0 1 {name=l528 lab=vss}
T {gate switch} 1840 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 3250 0 0 {name=MSNDA[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 3220 0 1 {name=l529 lab=ngt4_a,ngt3_a,ngt2_a,ngt1_a,ngt0_a}
C {lab_pin.sym} 2680 3250 0 0 {name=l530 lab=bt4_a,bt3_a,bt2_a,bt1_a,bt0_a}
C {lab_pin.sym} 2720 3280 0 1 {name=l531 lab=vss}
C {lab_pin.sym} 2720 3250 0 1 {name=l532 lab=vss}
T {pull-down} 2640 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3600 0 0 {name=MPTA0[0:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3630 0 1 {name=l533 lab=dn_a}
C {lab_pin.sym} 180 3600 0 0 {name=l534 lab=pgt0_a}
C {lab_pin.sym} 220 3570 0 1 {name=l535 lab=vdd}
C {lab_pin.sym} 220 3600 0 1 {name=l536 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3600 0 0 {name=MPTA1[1:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3630 0 1 {name=l537 lab=dn_a}
C {lab_pin.sym} 780 3600 0 0 {name=l538 lab=pgt1_a}
C {lab_pin.sym} 820 3570 0 1 {name=l539 lab=vdd}
C {lab_pin.sym} 820 3600 0 1 {name=l540 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3600 0 0 {name=MPTA2[3:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3630 0 1 {name=l541 lab=dn_a}
C {lab_pin.sym} 1380 3600 0 0 {name=l542 lab=pgt2_a}
C {lab_pin.sym} 1420 3570 0 1 {name=l543 lab=vdd}
C {lab_pin.sym} 1420 3600 0 1 {name=l544 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3600 0 0 {name=MPTA3[7:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3630 0 1 {name=l545 lab=dn_a}
C {lab_pin.sym} 1980 3600 0 0 {name=l546 lab=pgt3_a}
C {lab_pin.sym} 2020 3570 0 1 {name=l547 lab=vdd}
C {lab_pin.sym} 2020 3600 0 1 {name=l548 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 3600 0 0 {name=MPTA4[15:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 3630 0 1 {name=l549 lab=dn_a}
C {lab_pin.sym} 2580 3600 0 0 {name=l550 lab=pgt4_a}
C {lab_pin.sym} 2620 3570 0 1 {name=l551 lab=vdd}
C {lab_pin.sym} 2620 3600 0 1 {name=l552 lab=vdd}
T {PMOS units, as in B} 140 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 3950 0 0 {name=MNTA0[0:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3920 0 1 {name=l553 lab=dp_a}
C {lab_pin.sym} 180 3950 0 0 {name=l554 lab=ngt0_a}
C {lab_pin.sym} 220 3980 0 1 {name=l555 lab=vss}
C {lab_pin.sym} 220 3950 0 1 {name=l556 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3950 0 0 {name=MNTA1[1:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3920 0 1 {name=l557 lab=dp_a}
C {lab_pin.sym} 780 3950 0 0 {name=l558 lab=ngt1_a}
C {lab_pin.sym} 820 3980 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 820 3950 0 1 {name=l560 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 3950 0 0 {name=MNTA2[3:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 3920 0 1 {name=l561 lab=dp_a}
C {lab_pin.sym} 1380 3950 0 0 {name=l562 lab=ngt2_a}
C {lab_pin.sym} 1420 3980 0 1 {name=l563 lab=vss}
C {lab_pin.sym} 1420 3950 0 1 {name=l564 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3950 0 0 {name=MNTA3[7:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3920 0 1 {name=l565 lab=dp_a}
C {lab_pin.sym} 1980 3950 0 0 {name=l566 lab=ngt3_a}
C {lab_pin.sym} 2020 3980 0 1 {name=l567 lab=vss}
C {lab_pin.sym} 2020 3950 0 1 {name=l568 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 3950 0 0 {name=MNTA4[15:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 3920 0 1 {name=l569 lab=dp_a}
C {lab_pin.sym} 2580 3950 0 0 {name=l570 lab=ngt4_a}
C {lab_pin.sym} 2620 3980 0 1 {name=l571 lab=vss}
C {lab_pin.sym} 2620 3950 0 1 {name=l572 lab=vss}
T {NMOS units, as in B} 140 4010 0 0 0.3 0.3 {}

T {balance array of B} 3600 2650 0 0 0.6 0.6 {}
T {A unit that is on joins its mirror input, so B's Z gain falls by about 0.25% a code from code 31 down to code 0.
Every unit is its own instance and draws its own mismatch.} 3600 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 2900 0 0 {name=MIP1B[4:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 2930 0 1 {name=l601 lab=bb4_b,bb3_b,bb2_b,bb1_b,bb0_b}
C {lab_pin.sym} 3880 2900 0 0 {name=l602 lab=bal4,bal3,bal2,bal1,bal0}
C {lab_pin.sym} 3920 2870 0 1 {name=l603 lab=vdd}
C {lab_pin.sym} 3920 2900 0 1 {name=l604 lab=vdd}
T {inverter 1 on the core's own
vdd and vss. The pins reach
these gates and no others} 3840 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 2900 0 0 {name=MIN1B[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 2870 0 1 {name=l605 lab=bb4_b,bb3_b,bb2_b,bb1_b,bb0_b}
C {lab_pin.sym} 4680 2900 0 0 {name=l606 lab=bal4,bal3,bal2,bal1,bal0}
C {lab_pin.sym} 4720 2930 0 1 {name=l607 lab=vss}
C {lab_pin.sym} 4720 2900 0 1 {name=l608 lab=vss}
T {inverter 1} 4640 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 2900 0 0 {name=MIP2B[4:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 2930 0 1 {name=l609 lab=bt4_b,bt3_b,bt2_b,bt1_b,bt0_b}
C {lab_pin.sym} 5480 2900 0 0 {name=l610 lab=bb4_b,bb3_b,bb2_b,bb1_b,bb0_b}
C {lab_pin.sym} 5520 2870 0 1 {name=l611 lab=vdd}
C {lab_pin.sym} 5520 2900 0 1 {name=l612 lab=vdd}
T {inverter 2, true bit} 5440 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2900 0 0 {name=MIN2B[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 2870 0 1 {name=l613 lab=bt4_b,bt3_b,bt2_b,bt1_b,bt0_b}
C {lab_pin.sym} 6280 2900 0 0 {name=l614 lab=bb4_b,bb3_b,bb2_b,bb1_b,bb0_b}
C {lab_pin.sym} 6320 2930 0 1 {name=l615 lab=vss}
C {lab_pin.sym} 6320 2900 0 1 {name=l616 lab=vss}
T {inverter 2} 6240 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 3250 0 0 {name=MSPPB[4:0] L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3920 3280 0 1 {name=l617 lab=pg_b}
C {lab_pin.sym} 3880 3250 0 0 {name=l618 lab=bt4_b,bt3_b,bt2_b,bt1_b,bt0_b}
C {lab_pin.sym} 3920 3220 0 1 {name=l619 lab=pgt4_b,pgt3_b,pgt2_b,pgt1_b,pgt0_b}
C {lab_pin.sym} 3920 3250 0 1 {name=l620 lab=vdd}
T {passes pg to the units while the bit
is 0. A lone lvt PMOS, because with pg
near 1 V an NMOS half never turns on} 3840 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 3250 0 0 {name=MSPUB[4:0] L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4720 3280 0 1 {name=l621 lab=pgt4_b,pgt3_b,pgt2_b,pgt1_b,pgt0_b}
C {lab_pin.sym} 4680 3250 0 0 {name=l622 lab=bb4_b,bb3_b,bb2_b,bb1_b,bb0_b}
C {lab_pin.sym} 4720 3220 0 1 {name=l623 lab=vdd}
C {lab_pin.sym} 4720 3250 0 1 {name=l624 lab=vdd}
T {holds the PMOS units off} 4640 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5500 3250 0 0 {name=MSNNB[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5520 3220 0 1 {name=l625 lab=ng_b}
C {lab_pin.sym} 5480 3250 0 0 {name=l626 lab=bb4_b,bb3_b,bb2_b,bb1_b,bb0_b}
C {lab_pin.sym} 5520 3280 0 1 {name=l627 lab=ngt4_b,ngt3_b,ngt2_b,ngt1_b,ngt0_b}
C {lab_pin.sym} 5520 3250 0 1 {name=l628 lab=vss}
T {passes ng while the bit is 0} 5440 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 3250 0 0 {name=MSNDB[4:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6320 3220 0 1 {name=l629 lab=ngt4_b,ngt3_b,ngt2_b,ngt1_b,ngt0_b}
C {lab_pin.sym} 6280 3250 0 0 {name=l630 lab=bt4_b,bt3_b,bt2_b,bt1_b,bt0_b}
C {lab_pin.sym} 6320 3280 0 1 {name=l631 lab=vss}
C {lab_pin.sym} 6320 3250 0 1 {name=l632 lab=vss}
T {holds the NMOS units off} 6240 3310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 3600 0 0 {name=MPTB0[0:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 3630 0 1 {name=l633 lab=dn_b}
C {lab_pin.sym} 3780 3600 0 0 {name=l634 lab=pgt0_b}
C {lab_pin.sym} 3820 3570 0 1 {name=l635 lab=vdd}
C {lab_pin.sym} 3820 3600 0 1 {name=l636 lab=vdd}
T {bit 0, one unit. W/L 0.5/1.8 is
long, so the narrow edge sets
less of its current} 3740 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 3600 0 0 {name=MPTB1[1:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 3630 0 1 {name=l637 lab=dn_b}
C {lab_pin.sym} 4380 3600 0 0 {name=l638 lab=pgt1_b}
C {lab_pin.sym} 4420 3570 0 1 {name=l639 lab=vdd}
C {lab_pin.sym} 4420 3600 0 1 {name=l640 lab=vdd}
T {bit 1, 2 units} 4340 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 3600 0 0 {name=MPTB2[3:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 3630 0 1 {name=l641 lab=dn_b}
C {lab_pin.sym} 4980 3600 0 0 {name=l642 lab=pgt2_b}
C {lab_pin.sym} 5020 3570 0 1 {name=l643 lab=vdd}
C {lab_pin.sym} 5020 3600 0 1 {name=l644 lab=vdd}
T {bit 2, 4 units} 4940 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 3600 0 0 {name=MPTB3[7:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 3630 0 1 {name=l645 lab=dn_b}
C {lab_pin.sym} 5580 3600 0 0 {name=l646 lab=pgt3_b}
C {lab_pin.sym} 5620 3570 0 1 {name=l647 lab=vdd}
C {lab_pin.sym} 5620 3600 0 1 {name=l648 lab=vdd}
T {bit 3, 8 units} 5540 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 3600 0 0 {name=MPTB4[15:0] L=1.8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6220 3630 0 1 {name=l649 lab=dn_b}
C {lab_pin.sym} 6180 3600 0 0 {name=l650 lab=pgt4_b}
C {lab_pin.sym} 6220 3570 0 1 {name=l651 lab=vdd}
C {lab_pin.sym} 6220 3600 0 1 {name=l652 lab=vdd}
T {bit 4, 16 units} 6140 3660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 3950 0 0 {name=MNTB0[0:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 3920 0 1 {name=l653 lab=dp_b}
C {lab_pin.sym} 3780 3950 0 0 {name=l654 lab=ngt0_b}
C {lab_pin.sym} 3820 3980 0 1 {name=l655 lab=vss}
C {lab_pin.sym} 3820 3950 0 1 {name=l656 lab=vss}
T {bit 0, one unit, W/L 0.63/1.5
for the same share of MNMIB} 3740 4010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 3950 0 0 {name=MNTB1[1:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 3920 0 1 {name=l657 lab=dp_b}
C {lab_pin.sym} 4380 3950 0 0 {name=l658 lab=ngt1_b}
C {lab_pin.sym} 4420 3980 0 1 {name=l659 lab=vss}
C {lab_pin.sym} 4420 3950 0 1 {name=l660 lab=vss}
T {bit 1, 2 units} 4340 4010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 3950 0 0 {name=MNTB2[3:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 3920 0 1 {name=l661 lab=dp_b}
C {lab_pin.sym} 4980 3950 0 0 {name=l662 lab=ngt2_b}
C {lab_pin.sym} 5020 3980 0 1 {name=l663 lab=vss}
C {lab_pin.sym} 5020 3950 0 1 {name=l664 lab=vss}
T {bit 2, 4 units} 4940 4010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 3950 0 0 {name=MNTB3[7:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5620 3920 0 1 {name=l665 lab=dp_b}
C {lab_pin.sym} 5580 3950 0 0 {name=l666 lab=ngt3_b}
C {lab_pin.sym} 5620 3980 0 1 {name=l667 lab=vss}
C {lab_pin.sym} 5620 3950 0 1 {name=l668 lab=vss}
T {bit 3, 8 units} 5540 4010 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6200 3950 0 0 {name=MNTB4[15:0] L=1.5 W=0.63 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6220 3920 0 1 {name=l669 lab=dp_b}
C {lab_pin.sym} 6180 3950 0 0 {name=l670 lab=ngt4_b}
C {lab_pin.sym} 6220 3980 0 1 {name=l671 lab=vss}
C {lab_pin.sym} 6220 3950 0 1 {name=l672 lab=vss}
T {bit 4, 16 units} 6140 4010 0 0 0.3 0.3 {}

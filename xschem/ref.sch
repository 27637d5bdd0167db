v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference with trimmed 10 uA outputs, vref and vcm} -1400 -1250 0 0 0.5 0.5 {}
C {iopin.sym} -1400 -1180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -1160 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -1140 0 0 {name=p3 lab=en}
C {ipin.sym} -1400 -1120 0 0 {name=p4 lab=bt0}
C {ipin.sym} -1400 -1100 0 0 {name=p5 lab=bt1}
C {ipin.sym} -1400 -1080 0 0 {name=p6 lab=bt2}
C {ipin.sym} -1400 -1060 0 0 {name=p7 lab=bt3}
C {opin.sym} -1400 -1040 0 0 {name=p8 lab=ibias_mon}
C {opin.sym} -1400 -1020 0 0 {name=p9 lab=ib_core}
C {opin.sym} -1400 -1000 0 0 {name=p10 lab=ib_tia}
C {opin.sym} -1400 -980 0 0 {name=p11 lab=ib_buf}
C {opin.sym} -1400 -960 0 0 {name=p12 lab=vref}
C {opin.sym} -1400 -940 0 0 {name=p13 lab=vcm}

T {Enable and trim inputs} -1400 -860 0 0 0.4 0.4 {}
T {Each pin drives one inverter gate and nothing else.
The second inverter gives every switch a level on
our own vdd and vss, so switch leakage cannot follow
the register file's supply.} -1400 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -700 0 0 {name=MPE1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -600 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1320 -700 -1320 -650 {lab=en}
N -1320 -650 -1320 -600 {lab=en}
N -1360 -650 -1320 -650 {lab=en}
N -1280 -670 -1280 -650 {lab=enb}
N -1280 -650 -1280 -630 {lab=enb}
N -1280 -650 -1220 -650 {lab=enb}
C {lab_pin.sym} -1360 -650 0 0 {name=l1 lab=en}
C {lab_pin.sym} -1280 -730 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -1280 -700 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1280 -600 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -1280 -570 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -700 0 0 {name=MPE2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -600 0 0 {name=MNE2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1180 -700 -1180 -650 {lab=enb}
N -1180 -650 -1180 -600 {lab=enb}
N -1220 -650 -1180 -650 {lab=enb}
N -1140 -670 -1140 -650 {lab=eni}
N -1140 -650 -1140 -630 {lab=eni}
N -1140 -650 -1080 -650 {lab=eni}
C {lab_pin.sym} -1220 -650 0 1 {name=l6 lab=enb}
C {lab_pin.sym} -1080 -650 0 1 {name=l7 lab=eni}
C {lab_pin.sym} -1140 -730 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -1140 -700 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -1140 -600 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -1140 -570 0 1 {name=l11 lab=vss}
T {static logic, P 1/0.15
and N 0.42/0.15} -1060 -700 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1300 -450 0 0 {name=MPB1[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -350 0 0 {name=MNB1[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1320 -450 -1320 -400 {lab=bt3,bt2,bt1,bt0}
N -1320 -400 -1320 -350 {lab=bt3,bt2,bt1,bt0}
N -1360 -400 -1320 -400 {lab=bt3,bt2,bt1,bt0}
N -1280 -420 -1280 -400 {lab=btb3,btb2,btb1,btb0}
N -1280 -400 -1280 -380 {lab=btb3,btb2,btb1,btb0}
N -1280 -400 -1220 -400 {lab=btb3,btb2,btb1,btb0}
C {lab_pin.sym} -1360 -400 0 0 {name=l12 lab=bt3,bt2,bt1,bt0}
C {lab_pin.sym} -1280 -480 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -1280 -450 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -1280 -350 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -1280 -320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -450 0 0 {name=MPB2[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -350 0 0 {name=MNB2[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1180 -450 -1180 -400 {lab=btb3,btb2,btb1,btb0}
N -1180 -400 -1180 -350 {lab=btb3,btb2,btb1,btb0}
N -1220 -400 -1180 -400 {lab=btb3,btb2,btb1,btb0}
N -1140 -420 -1140 -400 {lab=bti3,bti2,bti1,bti0}
N -1140 -400 -1140 -380 {lab=bti3,bti2,bti1,bti0}
N -1140 -400 -1080 -400 {lab=bti3,bti2,bti1,bti0}
C {lab_pin.sym} -1220 -400 0 1 {name=l17 lab=btb3,btb2,btb1,btb0}
C {lab_pin.sym} -1080 -400 0 1 {name=l18 lab=bti3,bti2,bti1,bti0}
C {lab_pin.sym} -1140 -480 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -1140 -450 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -1140 -350 0 1 {name=l21 lab=vss}
C {lab_pin.sym} -1140 -320 0 1 {name=l22 lab=vss}
T {one pair per trim bit} -1060 -450 0 0 0.2 0.2 {}

T {Beta multiplier} -700 -1110 0 0 0.4 0.4 {}
T {NMOS ratio 4 with R1 in the source of M2, so gm of M1 is near 1.13/R1.
Both branches carry 10 uA at tt.} -700 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -950 0 1 {name=M3 L=4 W=102 nf=51 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -950 0 0 {name=M4 L=4 W=102 nf=51 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -600 -950 -550 -950 {lab=pg}
N -550 -950 -500 -950 {lab=pg}
N -500 -950 -500 -900 {lab=pg}
N -500 -900 -460 -900 {lab=pg}
N -460 -920 -460 -900 {lab=pg}
N -460 -900 -460 -830 {lab=pg}
N -460 -900 -400 -900 {lab=pg}
C {lab_pin.sym} -400 -900 0 1 {name=l23 lab=pg}
C {lab_pin.sym} -640 -980 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} -640 -950 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -460 -980 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} -460 -950 0 1 {name=l27 lab=vdd}
T {51 fingers of 2/4, the same as
the master mirror at code 7.
L 4 for supply rejection} -900 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -620 -800 0 1 {name=M1 L=4 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -800 0 0 {name=M2[3:0] L=4 W=60 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N -640 -920 -640 -850 {lab=n1}
N -640 -850 -640 -830 {lab=n1}
N -640 -850 -600 -850 {lab=n1}
N -600 -850 -600 -800 {lab=n1}
N -600 -800 -550 -800 {lab=n1}
N -550 -800 -500 -800 {lab=n1}
C {lab_pin.sym} -550 -800 0 0 {name=l28 lab=n1}
C {lab_pin.sym} -640 -770 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -640 -800 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -460 -800 0 1 {name=l31 lab=vss}
T {W/L 60/4, gm/Id 19 at 10 uA.
Weak inversion lowers the drift.} -900 -790 0 0 0.2 0.2 {}
T {four units of M1, so the ratio
holds under mismatch} -430 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -460 -700 0 0 {name=R1 W=1.41 L=24.8 model=res_high_po spiceprefix=X mult=1}
N -460 -770 -460 -750 {lab=ns}
N -460 -750 -460 -730 {lab=ns}
C {lab_pin.sym} -460 -750 0 1 {name=l32 lab=ns}
C {lab_pin.sym} -460 -670 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -480 -700 0 0 {name=l34 lab=vss}
T {6 kohm sets 10 uA} -430 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -260 -950 0 0 {name=MEP0 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -950 0 0 {name=l35 lab=eni}
C {lab_pin.sym} -240 -980 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -240 -950 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -240 -920 0 1 {name=l38 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} -260 -800 0 0 {name=MEN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -800 0 0 {name=l39 lab=enb}
C {lab_pin.sym} -240 -830 0 1 {name=l40 lab=n1}
C {lab_pin.sym} -240 -800 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -240 -770 0 1 {name=l42 lab=vss}
T {off switches: pg to vdd and
n1 to vss while en is low} -200 -890 0 0 0.2 0.2 {}

T {Start-up} -700 -560 0 0 0.4 0.4 {}
T {MS pulls pg down whenever en is high and MND sees the core below
2 to 4 uA. Nothing latches, so a core that collapses at any time
restarts by itself. CUP and CDN hold runb high and run low on a
supply ramp from dead, while the logic is not yet alive.} -700 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -340 0 0 {name=CUP W=10 L=10 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} -760 -370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -760 -310 0 0 {name=l44 lab=runb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -200 0 0 {name=CDN W=10 L=10 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} -760 -230 0 0 {name=l45 lab=run}
C {lab_pin.sym} -760 -170 0 0 {name=l46 lab=vss}
T {200 fF each} -860 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=MHU L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -400 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -580 -430 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -580 -400 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 -250 0 0 {name=MND L=4 W=30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 -250 0 0 {name=l53 lab=n1}
C {lab_pin.sym} -580 -220 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -580 -250 0 1 {name=l55 lab=vss}
N -580 -370 -580 -330 {lab=runb}
N -580 -330 -580 -280 {lab=runb}
N -580 -330 -460 -330 {lab=runb}
N -460 -330 -400 -330 {lab=runb}
C {lab_pin.sym} -400 -330 0 1 {name=l56 lab=runb}
T {MND: half of M1, trips once
the core passes 2 to 4 uA.
MHU: always on, L 8 pulls
runb up with 1 to 1.9 uA.} -560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MRI0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MRI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -320 -400 -320 -350 {lab=runb}
N -320 -350 -320 -300 {lab=runb}
N -360 -350 -320 -350 {lab=runb}
N -280 -370 -280 -350 {lab=run}
N -280 -350 -280 -330 {lab=run}
N -280 -350 -220 -350 {lab=run}
C {lab_pin.sym} -360 -350 0 0 {name=l57 lab=runb}
C {lab_pin.sym} -220 -350 0 1 {name=l58 lab=run}
C {lab_pin.sym} -280 -430 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -280 -400 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -280 -300 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -280 -270 0 1 {name=l62 lab=vss}
T {static logic, minimum} -320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -420 0 0 {name=MSN0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -80 -340 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 -240 0 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -240 0 0 {name=MSN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -420 0 0 {name=l63 lab=run}
C {lab_pin.sym} -100 -340 0 0 {name=l64 lab=enb}
C {lab_pin.sym} -100 -240 0 0 {name=l65 lab=run}
C {lab_pin.sym} 20 -240 0 0 {name=l66 lab=enb}
C {lab_pin.sym} -60 -450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -60 -420 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} -60 -340 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -60 -240 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -60 -210 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 60 -240 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 60 -210 0 1 {name=l73 lab=vss}
N -60 -390 -60 -380 {lab=nor1}
N -60 -380 -60 -370 {lab=nor1}
C {lab_pin.sym} -60 -380 0 1 {name=l74 lab=nor1}
N -60 -310 -60 -290 {lab=kick}
N -60 -290 -60 -270 {lab=kick}
N -60 -290 60 -290 {lab=kick}
N 60 -290 60 -270 {lab=kick}
N 60 -290 120 -290 {lab=kick}
C {lab_pin.sym} 120 -290 0 1 {name=l75 lab=kick}
T {NOR of run and enb,
stacked PMOS twice as wide} -40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -240 0 0 {name=MS L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -240 0 0 {name=l76 lab=kick}
C {lab_pin.sym} 240 -270 0 1 {name=l77 lab=pg}
C {lab_pin.sym} 240 -240 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 240 -210 0 1 {name=l79 lab=vss}
T {L 1 limits the kick
to about 50 uA} 260 -200 0 0 0.2 0.2 {}

T {Trim array} 300 -1110 0 0 0.4 0.4 {}
T {The master mirror is MM plus the fingers switched on by bias_trim, all 2/4 fingers.
Code 7 matches M4, and one LSB unit is 3.9% of code 7. Each unit is its own instance,
because the model's current per finger depends on nf.} 300 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -950 0 0 {name=MM L=4 W=74 nf=37 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -950 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 420 -980 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 420 -950 0 1 {name=l82 lab=vdd}
T {37 fingers, 72.5% of code 7} 360 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -950 0 0 {name=MT0 L=4 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -950 0 0 {name=l83 lab=tg0}
C {lab_pin.sym} 580 -980 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 580 -950 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -950 0 0 {name=MT1[1:0] L=4 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -950 0 0 {name=l86 lab=tg1}
C {lab_pin.sym} 740 -980 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 740 -950 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -950 0 0 {name=MT2[3:0] L=4 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -950 0 0 {name=l89 lab=tg2}
C {lab_pin.sym} 900 -980 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 900 -950 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -950 0 0 {name=MT3[7:0] L=4 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -950 0 0 {name=l92 lab=tg3}
C {lab_pin.sym} 1060 -980 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1060 -950 0 1 {name=l94 lab=vdd}
N 420 -920 420 -900 {lab=nref}
N 580 -920 580 -900 {lab=nref}
N 740 -920 740 -900 {lab=nref}
N 900 -920 900 -900 {lab=nref}
N 1060 -920 1060 -900 {lab=nref}
N 420 -900 580 -900 {lab=nref}
N 580 -900 740 -900 {lab=nref}
N 740 -900 900 -900 {lab=nref}
N 900 -900 1060 -900 {lab=nref}
N 1060 -900 1120 -900 {lab=nref}
C {lab_pin.sym} 1120 -900 0 1 {name=l95 lab=nref}
T {bit 0, 1, 2 and 3: 1, 2, 4 and 8 units of 2 fingers} 560 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -700 0 0 {name=MTP[3:0] L=2 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 400 -700 0 0 {name=l96 lab=btb3,btb2,btb1,btb0}
C {lab_pin.sym} 440 -730 0 1 {name=l97 lab=pg}
C {lab_pin.sym} 440 -700 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 440 -670 0 1 {name=l99 lab=tg3,tg2,tg1,tg0}
T {lvt so that pg passes at ss and
-20 C. L 2 holds the leakage
near 0.5 nA at ff.} 340 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -700 0 0 {name=MTN[3:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -700 0 0 {name=l100 lab=bti3,bti2,bti1,bti0}
C {lab_pin.sym} 740 -730 0 1 {name=l101 lab=tg3,tg2,tg1,tg0}
C {lab_pin.sym} 740 -700 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 740 -670 0 1 {name=l103 lab=pg}
T {pass, minimum} 660 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MTU[3:0] L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -700 0 0 {name=l104 lab=bti3,bti2,bti1,bti0}
C {lab_pin.sym} 1020 -730 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1020 -700 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1020 -670 0 1 {name=l107 lab=tg3,tg2,tg1,tg0}
T {finger gates to vdd
while the bit is low} 940 -640 0 0 0.2 0.2 {}

T {Output mirrors} 300 -520 0 0 0.4 0.4 {}
T {Cascoded NMOS sinks. RC drops 0.22 V at 10 uA and sets the
Vds of the bottom devices (self-biased cascode).} 300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -370 0 0 {name=RC W=0.69 L=47 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -400 0 1 {name=l108 lab=nref}
C {lab_pin.sym} 420 -370 0 0 {name=l109 lab=vss}
T {22 kohm} 470 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -260 0 0 {name=MCR L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -160 0 0 {name=MBR L=2 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 440 -340 440 -310 {lab=nbg}
N 440 -310 440 -290 {lab=nbg}
N 440 -230 440 -210 {lab=sref}
N 440 -210 440 -190 {lab=sref}
C {lab_pin.sym} 440 -310 0 1 {name=l110 lab=nbg}
C {lab_pin.sym} 440 -210 0 1 {name=l111 lab=sref}
C {lab_pin.sym} 400 -260 0 0 {name=l112 lab=nref}
C {lab_pin.sym} 400 -160 0 0 {name=l113 lab=nbg}
C {lab_pin.sym} 440 -260 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 440 -160 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 440 -130 0 1 {name=l116 lab=vss}
T {cascode 20/1, gm/Id 20,
Vdsat 0.07 V} 480 -280 0 0 0.2 0.2 {}
T {bottom 20/2, gm/Id 17,
Vdsat 0.09 V} 480 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -370 0 0 {name=MEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -370 0 0 {name=l117 lab=enb}
C {lab_pin.sym} 680 -400 0 1 {name=l118 lab=nref}
C {lab_pin.sym} 680 -370 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 680 -340 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -240 0 0 {name=MEN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -240 0 0 {name=l121 lab=enb}
C {lab_pin.sym} 680 -270 0 1 {name=l122 lab=nbg}
C {lab_pin.sym} 680 -240 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 680 -210 0 1 {name=l124 lab=vss}
T {gates to vss
while en is low} 700 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -260 0 0 {name=MCO[3:0] L=1 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -160 0 0 {name=MBO[3:0] L=2 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 960 -230 960 -210 {lab=so3,so2,so1,so0}
N 960 -210 960 -190 {lab=so3,so2,so1,so0}
C {lab_pin.sym} 960 -210 0 1 {name=l125 lab=so3,so2,so1,so0}
C {lab_pin.sym} 960 -290 0 1 {name=l126 lab=ib_buf,ib_tia,ib_core,ibias_mon}
C {lab_pin.sym} 920 -260 0 0 {name=l127 lab=nref}
C {lab_pin.sym} 920 -160 0 0 {name=l128 lab=nbg}
C {lab_pin.sym} 960 -260 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 960 -160 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 960 -130 0 1 {name=l131 lab=vss}
T {one copy of MCR over MBR per output} 860 -100 0 0 0.2 0.2 {}

T {Dividers} -700 -40 0 0 0.4 0.4 {}
T {50 equal units of 13.6 kohm: 21 above vdiv, 14 between, 15 below vcm. Equal units keep the
ratios exact whatever the end resistance. The chain draws 2.6 uA. vref is vdiv through a
second RC section, because with one conveyor off the supply reaches the output through y.} -700 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -640 140 0 0 {name=RDU[20:0] W=0.35 L=12.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -640 110 0 1 {name=l132 lab=vdd,du[19:0]}
C {lab_pin.sym} -640 170 0 1 {name=l133 lab=du[19:0],vdiv}
C {lab_pin.sym} -660 140 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -440 140 0 0 {name=RDM[13:0] W=0.35 L=12.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -440 110 0 1 {name=l135 lab=vdiv,dm[12:0]}
C {lab_pin.sym} -440 170 0 1 {name=l136 lab=dm[12:0],vcm}
C {lab_pin.sym} -460 140 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -240 140 0 0 {name=RDL[14:0] W=0.35 L=12.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -240 110 0 1 {name=l138 lab=vcm,dl[13:0]}
C {lab_pin.sym} -240 170 0 1 {name=l139 lab=dl[13:0],dvb}
C {lab_pin.sym} -260 140 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 140 0 0 {name=MDS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 140 0 0 {name=l141 lab=eni}
C {lab_pin.sym} -40 110 0 1 {name=l142 lab=dvb}
C {lab_pin.sym} -40 140 0 1 {name=l143 lab=vss}
C {lab_pin.sym} -40 170 0 1 {name=l144 lab=vss}
T {Ron far below one unit} -100 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 140 0 0 {name=CREF[7:0] W=24.92 L=24.92 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 160 110 0 1 {name=l145 lab=vdiv}
C {lab_pin.sym} 160 170 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 140 0 0 {name=CCM[7:0] W=24.92 L=24.92 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 340 110 0 1 {name=l147 lab=vcm}
C {lab_pin.sym} 340 170 0 1 {name=l148 lab=vss}
T {10 pF each as eight units, because the MIM
generator stops at 30 um a side. vdiv and vcm
settle in about 20 us through 166 kohm.} 120 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 140 0 0 {name=RF[39:0] W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 110 0 1 {name=l149 lab=vdiv,fr[38:0]}
C {lab_pin.sym} 560 170 0 1 {name=l150 lab=fr[38:0],vref}
C {lab_pin.sym} 540 140 0 0 {name=l151 lab=vss}
T {40 units of 140 kohm,
5.6 Mohm for a pole
near 1 kHz. No DC
current flows, so
vref keeps the ratio.} 600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 140 0 0 {name=CF[15:0] W=30 L=30 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 760 110 0 1 {name=l152 lab=vref}
C {lab_pin.sym} 760 170 0 1 {name=l153 lab=vss}
T {29 pF as sixteen 30 um units,
which with 5.6 Mohm keeps the two
areas near equal, the least in all.
Alone it would settle in 0.8 ms.} 720 190 0 0 0.2 0.2 {}

T {vref bypass at start-up} 920 -40 0 0 0.4 0.4 {}
T {MBP shorts RF while the timer runs, so vref reaches the divider level within the
timer after en or a supply ramp and then keeps the 1 kHz pole. MTC charges CT with
about 9 nA once the core runs, and MTR empties it while en is low. The timer ends
0.14 ms after en at tt (0.08 ms at ff, 0.24 ms at ss).} 920 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 140 0 0 {name=MBP L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 140 0 0 {name=l154 lab=bypn}
C {lab_pin.sym} 980 110 0 1 {name=l155 lab=vref}
C {lab_pin.sym} 980 140 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 980 170 0 1 {name=l157 lab=vdiv}
T {lvt with 1 V of gate drive at ss,
about 12 kohm against 166 kohm} 920 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 100 0 0 {name=MTC[2:0] L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 100 0 0 {name=l158 lab=pg}
C {lab_pin.sym} 1180 70 0 1 {name=l159 lab=vdd,tc1,tc0}
C {lab_pin.sym} 1180 100 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1180 130 0 1 {name=l178 lab=tc1,tc0,tmr}
N 1180 150 1180 170 {lab=tmr}
N 1180 150 1240 150 {lab=tmr}
C {lab_pin.sym} 1240 150 0 1 {name=l161 lab=tmr}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=MTR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 200 0 0 {name=l162 lab=enb}
C {lab_pin.sym} 1180 200 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1180 230 0 1 {name=l164 lab=vss}
T {MTC: three 0.42/8 in series beside
the 2/4 core fingers, about 9 nA.
MTR: minimum} 1100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 180 0 0 {name=CT W=26 L=26 MF=1 spiceprefix=X model=cap_mim_m3_1}
C {lab_pin.sym} 1300 150 0 1 {name=l165 lab=tmr}
C {lab_pin.sym} 1300 210 0 1 {name=l166 lab=vss}
T {1.35 pF, the threshold
in 0.14 ms at tt} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=MTI0 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MTI1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1440 100 1440 150 {lab=tmr}
N 1440 150 1440 200 {lab=tmr}
N 1400 150 1440 150 {lab=tmr}
N 1480 130 1480 150 {lab=tmri}
N 1480 150 1480 170 {lab=tmri}
N 1480 150 1540 150 {lab=tmri}
C {lab_pin.sym} 1400 150 0 0 {name=l167 lab=tmr}
C {lab_pin.sym} 1480 70 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1480 100 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1480 200 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1480 230 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MTJ0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MTJ1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 100 1580 150 {lab=tmri}
N 1580 150 1580 200 {lab=tmri}
N 1540 150 1580 150 {lab=tmri}
N 1620 130 1620 150 {lab=bypn}
N 1620 150 1620 170 {lab=bypn}
N 1620 150 1680 150 {lab=bypn}
C {lab_pin.sym} 1680 150 0 1 {name=l172 lab=bypn}
C {lab_pin.sym} 1540 150 0 1 {name=l177 lab=tmri}
C {lab_pin.sym} 1620 70 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1620 100 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=l176 lab=vss}
T {L 2 keeps the current of the slow
crossing near 10 uA. Second: static
logic, minimum} 1420 260 0 0 0.2 0.2 {}

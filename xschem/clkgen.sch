v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -900 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -1400 -880 0 0 {name=p2 lab=nul}
C {devices/opin.sym} -1400 -860 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -1400 -840 0 0 {name=p4 lab=rstb}
C {devices/opin.sym} -1400 -820 0 0 {name=p5 lab=exc_p}
C {devices/opin.sym} -1400 -800 0 0 {name=p6 lab=exc_pb}
C {devices/opin.sym} -1400 -780 0 0 {name=p7 lab=ref_p}
C {devices/opin.sym} -1400 -760 0 0 {name=p8 lab=ref_pb}
C {devices/opin.sym} -1400 -740 0 0 {name=p9 lab=trk}
C {devices/opin.sym} -1400 -720 0 0 {name=p10 lab=trkb}
C {devices/iopin.sym} -1400 -700 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -1400 -680 0 0 {name=p12 lab=vss}
T {Non-overlapping phase generator} -1400 -1100 0 0 0.4 0.4 {}
T {a = buffered clk, b = a delayed by D, c = b delayed by D.
D is about 11 ns at ff_cold, 14 ns at tt and 17.5 ns at ss_hot, the least gaps of the clktiming bench on this sheet.
rst = a AND c, exc_p = b, trk = NOR(a, b), ref_p = nul AND NOT b.
Each output goes through a 2-input gate, then an inverter or an always-on TG of matched delay, then a driver sized to its load.
Every node swings 0 to vdd. The cell draws only switching current, about 1.3 uA from vdd at 200 kHz and tt.
The layout draws these devices and no more, and its extraction takes the place of wire loads.} -1400 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -420 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -450 0 0 {name=l13 lab=clkn}
C {devices/lab_pin.sym} -980 -390 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -1020 -420 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} -980 -420 0 0 {name=l16 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 -480 0 0 {name=annot_MNI1 ref=MNI1}
T {input buffer, restores the 2 ns bench edge
swings 0 to vdd, switching current only} -810 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -580 0 0 {name=MPI1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -610 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -980 -550 0 0 {name=l18 lab=clkn}
C {devices/lab_pin.sym} -1020 -580 0 0 {name=l19 lab=clk}
C {devices/lab_pin.sym} -980 -580 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 -640 0 0 {name=annot_MPI1 ref=MPI1}
T {input buffer, restores the 2 ns bench edge
PMOS about 2.5x NMOS for a balanced threshold} -810 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -20 0 0 {name=MNI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -50 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} -980 10 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -1020 -20 0 0 {name=l23 lab=clkn}
C {devices/lab_pin.sym} -980 -20 0 0 {name=l24 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 -80 0 0 {name=annot_MNI2 ref=MNI2}
T {input buffer, drives gates and the first delay stage
swings 0 to vdd, switching current only} -810 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -180 0 0 {name=MPI2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -210 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -980 -150 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} -1020 -180 0 0 {name=l27 lab=clkn}
C {devices/lab_pin.sym} -980 -180 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 -240 0 0 {name=annot_MPI2 ref=MPI2}
T {input buffer, drives gates and the first delay stage
PMOS about 2.5x NMOS for a balanced threshold} -810 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1200 200 0 0 {name=RD00 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1200 170 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} -1200 230 0 0 {name=l30 lab=r0s1}
C {sg13g2_pr/rppd.sym} -1000 200 0 0 {name=RD01 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -1000 170 0 0 {name=l31 lab=r0s1}
C {devices/lab_pin.sym} -1000 230 0 0 {name=l32 lab=r0s2}
C {sg13g2_pr/rppd.sym} -800 200 0 0 {name=RD02 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -800 170 0 0 {name=l33 lab=r0s2}
C {devices/lab_pin.sym} -800 230 0 0 {name=l34 lab=r0s3}
C {sg13g2_pr/rppd.sym} -600 200 0 0 {name=RD03 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 170 0 0 {name=l35 lab=r0s3}
C {devices/lab_pin.sym} -600 230 0 0 {name=l36 lab=r0}
T {one of 4 strips, 48 kohm in all at typical} -490 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1200 750 0 0 {name=CD0 model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 720 0 0 {name=l37 lab=r0}
C {devices/lab_pin.sym} -1200 780 0 0 {name=l38 lab=vss}
T {about 150 fF delay cap, RC about 7.2 ns
top plate on the RC node, bottom plate on vss} -1090 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 580 0 0 {name=MNDA0 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 550 0 0 {name=l39 lab=q0}
C {devices/lab_pin.sym} -980 610 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} -1020 580 0 0 {name=l41 lab=r0}
C {devices/lab_pin.sym} -980 580 0 0 {name=l42 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 520 0 0 {name=annot_MNDA0 ref=MNDA0}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
swings 0 to vdd, switching current only} -810 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 420 0 0 {name=MPDA0 l=1u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 390 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -980 450 0 0 {name=l44 lab=q0}
C {devices/lab_pin.sym} -1020 420 0 0 {name=l45 lab=r0}
C {devices/lab_pin.sym} -980 420 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 360 0 0 {name=annot_MPDA0 ref=MPDA0}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
PMOS about 2.5x NMOS for a balanced threshold} -810 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -550 580 0 0 {name=MNDB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -530 550 0 0 {name=l47 lab=u0}
C {devices/lab_pin.sym} -530 610 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} -570 580 0 0 {name=l49 lab=q0}
C {devices/lab_pin.sym} -530 580 0 0 {name=l50 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -490 520 0 0 {name=annot_MNDB0 ref=MNDB0}
T {restoring inverter
swings 0 to vdd, switching current only} -360 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -550 420 0 0 {name=MPDB0 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 390 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -530 450 0 0 {name=l52 lab=u0}
C {devices/lab_pin.sym} -570 420 0 0 {name=l53 lab=q0}
C {devices/lab_pin.sym} -530 420 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -490 360 0 0 {name=annot_MPDB0 ref=MPDB0}
T {restoring inverter
PMOS about 2.5x NMOS for a balanced threshold} -360 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 580 0 0 {name=MNDC0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 550 0 0 {name=l55 lab=m1}
C {devices/lab_pin.sym} -80 610 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -120 580 0 0 {name=l57 lab=u0}
C {devices/lab_pin.sym} -80 580 0 0 {name=l58 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -40 520 0 0 {name=annot_MNDC0 ref=MNDC0}
T {drives the next RC, Ron well under its 48 kohm
swings 0 to vdd, switching current only} 90 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 420 0 0 {name=MPDC0 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -80 390 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -80 450 0 0 {name=l60 lab=m1}
C {devices/lab_pin.sym} -120 420 0 0 {name=l61 lab=u0}
C {devices/lab_pin.sym} -80 420 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -40 360 0 0 {name=annot_MPDC0 ref=MPDC0}
T {drives the next RC, Ron well under its 48 kohm
PMOS about 2.5x NMOS for a balanced threshold} 90 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RD10 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l63 lab=m1}
C {devices/lab_pin.sym} 200 230 0 0 {name=l64 lab=r1s1}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RD11 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l65 lab=r1s1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l66 lab=r1s2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RD12 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l67 lab=r1s2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l68 lab=r1s3}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RD13 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l69 lab=r1s3}
C {devices/lab_pin.sym} 800 230 0 0 {name=l70 lab=r1}
T {one of 4 strips, 48 kohm in all at typical} 910 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=CD1 model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 720 0 0 {name=l71 lab=r1}
C {devices/lab_pin.sym} 200 780 0 0 {name=l72 lab=vss}
T {about 150 fF delay cap, RC about 7.2 ns
top plate on the RC node, bottom plate on vss} 310 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 580 0 0 {name=MNDA1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 550 0 0 {name=l73 lab=q1}
C {devices/lab_pin.sym} 420 610 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 380 580 0 0 {name=l75 lab=r1}
C {devices/lab_pin.sym} 420 580 0 0 {name=l76 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 460 520 0 0 {name=annot_MNDA1 ref=MNDA1}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
swings 0 to vdd, switching current only} 590 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 420 0 0 {name=MPDA1 l=1u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 420 450 0 0 {name=l78 lab=q1}
C {devices/lab_pin.sym} 380 420 0 0 {name=l79 lab=r1}
C {devices/lab_pin.sym} 420 420 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 460 360 0 0 {name=annot_MPDA1 ref=MPDA1}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
PMOS about 2.5x NMOS for a balanced threshold} 590 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 580 0 0 {name=MNDB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 550 0 0 {name=l81 lab=u1}
C {devices/lab_pin.sym} 870 610 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 830 580 0 0 {name=l83 lab=q1}
C {devices/lab_pin.sym} 870 580 0 0 {name=l84 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 910 520 0 0 {name=annot_MNDB1 ref=MNDB1}
T {restoring inverter
swings 0 to vdd, switching current only} 1040 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 420 0 0 {name=MPDB1 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 390 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 870 450 0 0 {name=l86 lab=u1}
C {devices/lab_pin.sym} 830 420 0 0 {name=l87 lab=q1}
C {devices/lab_pin.sym} 870 420 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 910 360 0 0 {name=annot_MPDB1 ref=MPDB1}
T {restoring inverter
PMOS about 2.5x NMOS for a balanced threshold} 1040 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 580 0 0 {name=MNDC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l89 lab=b}
C {devices/lab_pin.sym} 1320 610 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l91 lab=u1}
C {devices/lab_pin.sym} 1320 580 0 0 {name=l92 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1360 520 0 0 {name=annot_MNDC1 ref=MNDC1}
T {drives the next RC, Ron well under its 48 kohm
swings 0 to vdd, switching current only} 1490 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 420 0 0 {name=MPDC1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l94 lab=b}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l95 lab=u1}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1360 360 0 0 {name=annot_MPDC1 ref=MPDC1}
T {drives the next RC, Ron well under its 48 kohm
PMOS about 2.5x NMOS for a balanced threshold} 1490 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RD20 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l97 lab=b}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l98 lab=r2s1}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RD21 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l99 lab=r2s1}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l100 lab=r2s2}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RD22 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l101 lab=r2s2}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l102 lab=r2s3}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RD23 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l103 lab=r2s3}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l104 lab=r2}
T {one of 4 strips, 48 kohm in all at typical} 2310 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 750 0 0 {name=CD2 model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 720 0 0 {name=l105 lab=r2}
C {devices/lab_pin.sym} 1600 780 0 0 {name=l106 lab=vss}
T {about 150 fF delay cap, RC about 7.2 ns
top plate on the RC node, bottom plate on vss} 1710 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 580 0 0 {name=MNDA2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l107 lab=q2}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1780 580 0 0 {name=l109 lab=r2}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l110 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1860 520 0 0 {name=annot_MNDA2 ref=MNDA2}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
swings 0 to vdd, switching current only} 1990 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 420 0 0 {name=MPDA2 l=1u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l112 lab=q2}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l113 lab=r2}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1860 360 0 0 {name=annot_MPDA2 ref=MPDA2}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
PMOS about 2.5x NMOS for a balanced threshold} 1990 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 580 0 0 {name=MNDB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 550 0 0 {name=l115 lab=u2}
C {devices/lab_pin.sym} 2270 610 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 2230 580 0 0 {name=l117 lab=q2}
C {devices/lab_pin.sym} 2270 580 0 0 {name=l118 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2310 520 0 0 {name=annot_MNDB2 ref=MNDB2}
T {restoring inverter
swings 0 to vdd, switching current only} 2440 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 420 0 0 {name=MPDB2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2270 390 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2270 450 0 0 {name=l120 lab=u2}
C {devices/lab_pin.sym} 2230 420 0 0 {name=l121 lab=q2}
C {devices/lab_pin.sym} 2270 420 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 2310 360 0 0 {name=annot_MPDB2 ref=MPDB2}
T {restoring inverter
PMOS about 2.5x NMOS for a balanced threshold} 2440 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 580 0 0 {name=MNDC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 550 0 0 {name=l123 lab=m2}
C {devices/lab_pin.sym} 2720 610 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2680 580 0 0 {name=l125 lab=u2}
C {devices/lab_pin.sym} 2720 580 0 0 {name=l126 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2760 520 0 0 {name=annot_MNDC2 ref=MNDC2}
T {drives the next RC, Ron well under its 48 kohm
swings 0 to vdd, switching current only} 2890 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 420 0 0 {name=MPDC2 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 390 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l128 lab=m2}
C {devices/lab_pin.sym} 2680 420 0 0 {name=l129 lab=u2}
C {devices/lab_pin.sym} 2720 420 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 2760 360 0 0 {name=annot_MPDC2 ref=MPDC2}
T {drives the next RC, Ron well under its 48 kohm
PMOS about 2.5x NMOS for a balanced threshold} 2890 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RD30 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l131 lab=m2}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l132 lab=r3s1}
C {sg13g2_pr/rppd.sym} 3200 200 0 0 {name=RD31 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 170 0 0 {name=l133 lab=r3s1}
C {devices/lab_pin.sym} 3200 230 0 0 {name=l134 lab=r3s2}
C {sg13g2_pr/rppd.sym} 3400 200 0 0 {name=RD32 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3400 170 0 0 {name=l135 lab=r3s2}
C {devices/lab_pin.sym} 3400 230 0 0 {name=l136 lab=r3s3}
C {sg13g2_pr/rppd.sym} 3600 200 0 0 {name=RD33 w=0.5u l=23.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3600 170 0 0 {name=l137 lab=r3s3}
C {devices/lab_pin.sym} 3600 230 0 0 {name=l138 lab=r3}
T {one of 4 strips, 48 kohm in all at typical} 3710 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 750 0 0 {name=CD3 model=cap_cmim w=10.0u l=10.0u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 720 0 0 {name=l139 lab=r3}
C {devices/lab_pin.sym} 3000 780 0 0 {name=l140 lab=vss}
T {about 150 fF delay cap, RC about 7.2 ns
top plate on the RC node, bottom plate on vss} 3110 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 580 0 0 {name=MNDA3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 550 0 0 {name=l141 lab=q3}
C {devices/lab_pin.sym} 3220 610 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 3180 580 0 0 {name=l143 lab=r3}
C {devices/lab_pin.sym} 3220 580 0 0 {name=l144 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 3260 520 0 0 {name=annot_MNDA3 ref=MNDA3}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
swings 0 to vdd, switching current only} 3390 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 420 0 0 {name=MPDA3 l=1u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 390 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l146 lab=q3}
C {devices/lab_pin.sym} 3180 420 0 0 {name=l147 lab=r3}
C {devices/lab_pin.sym} 3220 420 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 3260 360 0 0 {name=annot_MPDA3 ref=MPDA3}
T {slow-edge inverter, L=1u and minimum width limit shoot-through
while its input ramps with the RC
PMOS about 2.5x NMOS for a balanced threshold} 3390 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 580 0 0 {name=MNDB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 550 0 0 {name=l149 lab=u3}
C {devices/lab_pin.sym} 3670 610 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3630 580 0 0 {name=l151 lab=q3}
C {devices/lab_pin.sym} 3670 580 0 0 {name=l152 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 3710 520 0 0 {name=annot_MNDB3 ref=MNDB3}
T {restoring inverter
swings 0 to vdd, switching current only} 3840 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3650 420 0 0 {name=MPDB3 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 390 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3670 450 0 0 {name=l154 lab=u3}
C {devices/lab_pin.sym} 3630 420 0 0 {name=l155 lab=q3}
C {devices/lab_pin.sym} 3670 420 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 3710 360 0 0 {name=annot_MPDB3 ref=MPDB3}
T {restoring inverter
PMOS about 2.5x NMOS for a balanced threshold} 3840 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 580 0 0 {name=MNDC3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 550 0 0 {name=l157 lab=c}
C {devices/lab_pin.sym} 4120 610 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 4080 580 0 0 {name=l159 lab=u3}
C {devices/lab_pin.sym} 4120 580 0 0 {name=l160 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 4160 520 0 0 {name=annot_MNDC3 ref=MNDC3}
T {drives the next RC, Ron well under its 48 kohm
swings 0 to vdd, switching current only} 4290 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 420 0 0 {name=MPDC3 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 390 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 4120 450 0 0 {name=l162 lab=c}
C {devices/lab_pin.sym} 4080 420 0 0 {name=l163 lab=u3}
C {devices/lab_pin.sym} 4120 420 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 4160 360 0 0 {name=annot_MPDC3 ref=MPDC3}
T {drives the next RC, Ron well under its 48 kohm
PMOS about 2.5x NMOS for a balanced threshold} 4290 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 1280 0 0 {name=MNNU l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1250 0 0 {name=l165 lab=nulb}
C {devices/lab_pin.sym} -980 1310 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} -1020 1280 0 0 {name=l167 lab=nul}
C {devices/lab_pin.sym} -980 1280 0 0 {name=l168 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 1220 0 0 {name=annot_MNNU ref=MNNU}
T {nul inverter, static
swings 0 to vdd, switching current only} -810 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 1120 0 0 {name=MPNU l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1090 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -980 1150 0 0 {name=l170 lab=nulb}
C {devices/lab_pin.sym} -1020 1120 0 0 {name=l171 lab=nul}
C {devices/lab_pin.sym} -980 1120 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 1060 0 0 {name=annot_MPNU ref=MPNU}
T {nul inverter, static
PMOS about 2.5x NMOS for a balanced threshold} -810 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 1720 0 0 {name=MPARST l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1690 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} -980 1750 0 0 {name=l174 lab=grst}
C {devices/lab_pin.sym} -1020 1720 0 0 {name=l175 lab=a}
C {devices/lab_pin.sym} -980 1720 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 1660 0 0 {name=annot_MPARST ref=MPARST}
T {NAND2, parallel pull-up} -810 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 1720 0 0 {name=MPBRST l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 1690 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} -580 1750 0 0 {name=l178 lab=grst}
C {devices/lab_pin.sym} -620 1720 0 0 {name=l179 lab=c}
C {devices/lab_pin.sym} -580 1720 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -540 1660 0 0 {name=annot_MPBRST ref=MPBRST}
T {NAND2, parallel pull-up} -410 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 1880 0 0 {name=MNARST l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 1850 0 0 {name=l181 lab=grst}
C {devices/lab_pin.sym} -980 1910 0 0 {name=l182 lab=sRST}
C {devices/lab_pin.sym} -1020 1880 0 0 {name=l183 lab=a}
C {devices/lab_pin.sym} -980 1880 0 0 {name=l184 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 1820 0 0 {name=annot_MNARST ref=MNARST}
T {NAND2, upper stack device, 2x width for the stack} -810 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 2040 0 0 {name=MNBRST l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 2010 0 0 {name=l185 lab=sRST}
C {devices/lab_pin.sym} -980 2070 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} -1020 2040 0 0 {name=l187 lab=c}
C {devices/lab_pin.sym} -980 2040 0 0 {name=l188 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 1980 0 0 {name=annot_MNBRST ref=MNBRST}
T {NAND2, lower stack device} -810 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1880 0 0 {name=MNSRST l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l189 lab=xrst}
C {devices/lab_pin.sym} 20 1910 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} -20 1880 0 0 {name=l191 lab=grst}
C {devices/lab_pin.sym} 20 1880 0 0 {name=l192 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 1820 0 0 {name=annot_MNSRST ref=MNSRST}
T {split inverter
swings 0 to vdd, switching current only} 190 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1720 0 0 {name=MPSRST l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l194 lab=xrst}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l195 lab=grst}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 60 1660 0 0 {name=annot_MPSRST ref=MPSRST}
T {split inverter
PMOS about 2.5x NMOS for a balanced threshold} 190 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1880 0 0 {name=MNTSRST l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 1850 0 0 {name=l197 lab=yrst}
C {devices/lab_pin.sym} 470 1910 0 0 {name=l198 lab=grst}
C {devices/lab_pin.sym} 430 1880 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 470 1880 0 0 {name=l200 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 510 1820 0 0 {name=annot_MNTSRST ref=MNTSRST}
T {always-on TG, matches the delay of the split inverter
carries switching current only} 640 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1720 0 0 {name=MPTSRST l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 1690 0 0 {name=l201 lab=grst}
C {devices/lab_pin.sym} 470 1750 0 0 {name=l202 lab=yrst}
C {devices/lab_pin.sym} 430 1720 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 470 1720 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 510 1660 0 0 {name=annot_MPTSRST ref=MPTSRST}
T {always-on TG, PMOS half} 640 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1880 0 0 {name=MNDRST l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1850 0 0 {name=l205 lab=rst}
C {devices/lab_pin.sym} 1020 1910 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 980 1880 0 0 {name=l207 lab=yrst}
C {devices/lab_pin.sym} 1020 1880 0 0 {name=l208 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1060 1820 0 0 {name=annot_MNDRST ref=MNDRST}
T {output driver, width scaled with the load
edge under 5 ns
swings 0 to vdd, switching current only} 1190 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1720 0 0 {name=MPDRST l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1690 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l210 lab=rst}
C {devices/lab_pin.sym} 980 1720 0 0 {name=l211 lab=yrst}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1060 1660 0 0 {name=annot_MPDRST ref=MPDRST}
T {output driver, width scaled with the load
edge under 5 ns
PMOS about 2.5x NMOS for a balanced threshold} 1190 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 1880 0 0 {name=MNERST l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 1850 0 0 {name=l213 lab=rstb}
C {devices/lab_pin.sym} 1470 1910 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1430 1880 0 0 {name=l215 lab=xrst}
C {devices/lab_pin.sym} 1470 1880 0 0 {name=l216 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1510 1820 0 0 {name=annot_MNERST ref=MNERST}
T {complement driver, same size
swings 0 to vdd, switching current only} 1640 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 1720 0 0 {name=MPERST l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 1690 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1470 1750 0 0 {name=l218 lab=rstb}
C {devices/lab_pin.sym} 1430 1720 0 0 {name=l219 lab=xrst}
C {devices/lab_pin.sym} 1470 1720 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1510 1660 0 0 {name=annot_MPERST ref=MPERST}
T {complement driver, same size
PMOS about 2.5x NMOS for a balanced threshold} 1640 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 2620 0 0 {name=MPAEXC l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 2590 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} -980 2650 0 0 {name=l222 lab=gexc}
C {devices/lab_pin.sym} -1020 2620 0 0 {name=l223 lab=b}
C {devices/lab_pin.sym} -980 2620 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 2560 0 0 {name=annot_MPAEXC ref=MPAEXC}
T {NAND2, parallel pull-up} -810 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 2620 0 0 {name=MPBEXC l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 2590 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} -580 2650 0 0 {name=l226 lab=gexc}
C {devices/lab_pin.sym} -620 2620 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} -580 2620 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -540 2560 0 0 {name=annot_MPBEXC ref=MPBEXC}
T {NAND2, parallel pull-up} -410 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 2780 0 0 {name=MNAEXC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 2750 0 0 {name=l229 lab=gexc}
C {devices/lab_pin.sym} -980 2810 0 0 {name=l230 lab=sEXC}
C {devices/lab_pin.sym} -1020 2780 0 0 {name=l231 lab=b}
C {devices/lab_pin.sym} -980 2780 0 0 {name=l232 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 2720 0 0 {name=annot_MNAEXC ref=MNAEXC}
T {NAND2, upper stack device, 2x width for the stack} -810 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 2940 0 0 {name=MNBEXC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 2910 0 0 {name=l233 lab=sEXC}
C {devices/lab_pin.sym} -980 2970 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} -1020 2940 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} -980 2940 0 0 {name=l236 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 2880 0 0 {name=annot_MNBEXC ref=MNBEXC}
T {NAND2, lower stack device} -810 2880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2780 0 0 {name=MNSEXC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l237 lab=xexc}
C {devices/lab_pin.sym} 20 2810 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} -20 2780 0 0 {name=l239 lab=gexc}
C {devices/lab_pin.sym} 20 2780 0 0 {name=l240 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 2720 0 0 {name=annot_MNSEXC ref=MNSEXC}
T {split inverter
swings 0 to vdd, switching current only} 190 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2620 0 0 {name=MPSEXC l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l242 lab=xexc}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l243 lab=gexc}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 60 2560 0 0 {name=annot_MPSEXC ref=MPSEXC}
T {split inverter
PMOS about 2.5x NMOS for a balanced threshold} 190 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 2780 0 0 {name=MNTSEXC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 2750 0 0 {name=l245 lab=yexc}
C {devices/lab_pin.sym} 470 2810 0 0 {name=l246 lab=gexc}
C {devices/lab_pin.sym} 430 2780 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 470 2780 0 0 {name=l248 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 510 2720 0 0 {name=annot_MNTSEXC ref=MNTSEXC}
T {always-on TG, matches the delay of the split inverter
carries switching current only} 640 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 2620 0 0 {name=MPTSEXC l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 2590 0 0 {name=l249 lab=gexc}
C {devices/lab_pin.sym} 470 2650 0 0 {name=l250 lab=yexc}
C {devices/lab_pin.sym} 430 2620 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 470 2620 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 510 2560 0 0 {name=annot_MPTSEXC ref=MPTSEXC}
T {always-on TG, PMOS half} 640 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2780 0 0 {name=MNDEXC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2750 0 0 {name=l253 lab=exc_p}
C {devices/lab_pin.sym} 1020 2810 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 980 2780 0 0 {name=l255 lab=yexc}
C {devices/lab_pin.sym} 1020 2780 0 0 {name=l256 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1060 2720 0 0 {name=annot_MNDEXC ref=MNDEXC}
T {output driver, width scaled with the load
edge under 5 ns
swings 0 to vdd, switching current only} 1190 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2620 0 0 {name=MPDEXC l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2590 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1020 2650 0 0 {name=l258 lab=exc_p}
C {devices/lab_pin.sym} 980 2620 0 0 {name=l259 lab=yexc}
C {devices/lab_pin.sym} 1020 2620 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1060 2560 0 0 {name=annot_MPDEXC ref=MPDEXC}
T {output driver, width scaled with the load
edge under 5 ns
PMOS about 2.5x NMOS for a balanced threshold} 1190 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 2780 0 0 {name=MNEEXC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 2750 0 0 {name=l261 lab=exc_pb}
C {devices/lab_pin.sym} 1470 2810 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1430 2780 0 0 {name=l263 lab=xexc}
C {devices/lab_pin.sym} 1470 2780 0 0 {name=l264 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1510 2720 0 0 {name=annot_MNEEXC ref=MNEEXC}
T {complement driver, same size
swings 0 to vdd, switching current only} 1640 2720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 2620 0 0 {name=MPEEXC l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 2590 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1470 2650 0 0 {name=l266 lab=exc_pb}
C {devices/lab_pin.sym} 1430 2620 0 0 {name=l267 lab=xexc}
C {devices/lab_pin.sym} 1470 2620 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1510 2560 0 0 {name=annot_MPEEXC ref=MPEEXC}
T {complement driver, same size
PMOS about 2.5x NMOS for a balanced threshold} 1640 2560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 3360 0 0 {name=MPAREF l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 3330 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} -980 3390 0 0 {name=l270 lab=sREF}
C {devices/lab_pin.sym} -1020 3360 0 0 {name=l271 lab=b}
C {devices/lab_pin.sym} -980 3360 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 3300 0 0 {name=annot_MPAREF ref=MPAREF}
T {NOR2, upper stack, 2x width for the stack} -810 3300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 3520 0 0 {name=MPBREF l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 3490 0 0 {name=l273 lab=sREF}
C {devices/lab_pin.sym} -980 3550 0 0 {name=l274 lab=gref}
C {devices/lab_pin.sym} -1020 3520 0 0 {name=l275 lab=nulb}
C {devices/lab_pin.sym} -980 3520 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 3460 0 0 {name=annot_MPBREF ref=MPBREF}
T {NOR2, lower stack} -810 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 3680 0 0 {name=MNAREF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 3650 0 0 {name=l277 lab=gref}
C {devices/lab_pin.sym} -980 3710 0 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} -1020 3680 0 0 {name=l279 lab=b}
C {devices/lab_pin.sym} -980 3680 0 0 {name=l280 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 3620 0 0 {name=annot_MNAREF ref=MNAREF}
T {NOR2, parallel pull-down} -810 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 3680 0 0 {name=MNBREF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 3650 0 0 {name=l281 lab=gref}
C {devices/lab_pin.sym} -580 3710 0 0 {name=l282 lab=vss}
C {devices/lab_pin.sym} -620 3680 0 0 {name=l283 lab=nulb}
C {devices/lab_pin.sym} -580 3680 0 0 {name=l284 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -540 3620 0 0 {name=annot_MNBREF ref=MNBREF}
T {NOR2, parallel pull-down} -410 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3680 0 0 {name=MNSREF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l285 lab=xref}
C {devices/lab_pin.sym} 20 3710 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} -20 3680 0 0 {name=l287 lab=gref}
C {devices/lab_pin.sym} 20 3680 0 0 {name=l288 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 3620 0 0 {name=annot_MNSREF ref=MNSREF}
T {split inverter
swings 0 to vdd, switching current only} 190 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3520 0 0 {name=MPSREF l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 20 3550 0 0 {name=l290 lab=xref}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l291 lab=gref}
C {devices/lab_pin.sym} 20 3520 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 60 3460 0 0 {name=annot_MPSREF ref=MPSREF}
T {split inverter
PMOS about 2.5x NMOS for a balanced threshold} 190 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 3680 0 0 {name=MNTSREF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 3650 0 0 {name=l293 lab=yref}
C {devices/lab_pin.sym} 470 3710 0 0 {name=l294 lab=gref}
C {devices/lab_pin.sym} 430 3680 0 0 {name=l295 lab=vdd}
C {devices/lab_pin.sym} 470 3680 0 0 {name=l296 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 510 3620 0 0 {name=annot_MNTSREF ref=MNTSREF}
T {always-on TG, matches the delay of the split inverter
carries switching current only} 640 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 3520 0 0 {name=MPTSREF l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 3490 0 0 {name=l297 lab=gref}
C {devices/lab_pin.sym} 470 3550 0 0 {name=l298 lab=yref}
C {devices/lab_pin.sym} 430 3520 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 470 3520 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 510 3460 0 0 {name=annot_MPTSREF ref=MPTSREF}
T {always-on TG, PMOS half} 640 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3680 0 0 {name=MNDREF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3650 0 0 {name=l301 lab=ref_pb}
C {devices/lab_pin.sym} 1020 3710 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 980 3680 0 0 {name=l303 lab=yref}
C {devices/lab_pin.sym} 1020 3680 0 0 {name=l304 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1060 3620 0 0 {name=annot_MNDREF ref=MNDREF}
T {output driver, width scaled with the load
edge under 5 ns
swings 0 to vdd, switching current only} 1190 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3520 0 0 {name=MPDREF l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3490 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1020 3550 0 0 {name=l306 lab=ref_pb}
C {devices/lab_pin.sym} 980 3520 0 0 {name=l307 lab=yref}
C {devices/lab_pin.sym} 1020 3520 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1060 3460 0 0 {name=annot_MPDREF ref=MPDREF}
T {output driver, width scaled with the load
edge under 5 ns
PMOS about 2.5x NMOS for a balanced threshold} 1190 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 3680 0 0 {name=MNEREF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 3650 0 0 {name=l309 lab=ref_p}
C {devices/lab_pin.sym} 1470 3710 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 1430 3680 0 0 {name=l311 lab=xref}
C {devices/lab_pin.sym} 1470 3680 0 0 {name=l312 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1510 3620 0 0 {name=annot_MNEREF ref=MNEREF}
T {complement driver, same size
swings 0 to vdd, switching current only} 1640 3620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 3520 0 0 {name=MPEREF l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 3490 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 1470 3550 0 0 {name=l314 lab=ref_p}
C {devices/lab_pin.sym} 1430 3520 0 0 {name=l315 lab=xref}
C {devices/lab_pin.sym} 1470 3520 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1510 3460 0 0 {name=annot_MPEREF ref=MPEREF}
T {complement driver, same size
PMOS about 2.5x NMOS for a balanced threshold} 1640 3460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 4260 0 0 {name=MPATRK l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 4230 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} -980 4290 0 0 {name=l318 lab=sTRK}
C {devices/lab_pin.sym} -1020 4260 0 0 {name=l319 lab=a}
C {devices/lab_pin.sym} -980 4260 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 4200 0 0 {name=annot_MPATRK ref=MPATRK}
T {NOR2, upper stack, 2x width for the stack} -810 4200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 4420 0 0 {name=MPBTRK l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 4390 0 0 {name=l321 lab=sTRK}
C {devices/lab_pin.sym} -980 4450 0 0 {name=l322 lab=gtrk}
C {devices/lab_pin.sym} -1020 4420 0 0 {name=l323 lab=b}
C {devices/lab_pin.sym} -980 4420 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 4360 0 0 {name=annot_MPBTRK ref=MPBTRK}
T {NOR2, lower stack} -810 4360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 4580 0 0 {name=MNATRK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 4550 0 0 {name=l325 lab=gtrk}
C {devices/lab_pin.sym} -980 4610 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} -1020 4580 0 0 {name=l327 lab=a}
C {devices/lab_pin.sym} -980 4580 0 0 {name=l328 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 4520 0 0 {name=annot_MNATRK ref=MNATRK}
T {NOR2, parallel pull-down} -810 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 4580 0 0 {name=MNBTRK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 4550 0 0 {name=l329 lab=gtrk}
C {devices/lab_pin.sym} -580 4610 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} -620 4580 0 0 {name=l331 lab=b}
C {devices/lab_pin.sym} -580 4580 0 0 {name=l332 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -540 4520 0 0 {name=annot_MNBTRK ref=MNBTRK}
T {NOR2, parallel pull-down} -410 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4580 0 0 {name=MNSTRK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4550 0 0 {name=l333 lab=xtrk}
C {devices/lab_pin.sym} 20 4610 0 0 {name=l334 lab=vss}
C {devices/lab_pin.sym} -20 4580 0 0 {name=l335 lab=gtrk}
C {devices/lab_pin.sym} 20 4580 0 0 {name=l336 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 4520 0 0 {name=annot_MNSTRK ref=MNSTRK}
T {split inverter
swings 0 to vdd, switching current only} 190 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4420 0 0 {name=MPSTRK l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4390 0 0 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 20 4450 0 0 {name=l338 lab=xtrk}
C {devices/lab_pin.sym} -20 4420 0 0 {name=l339 lab=gtrk}
C {devices/lab_pin.sym} 20 4420 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 60 4360 0 0 {name=annot_MPSTRK ref=MPSTRK}
T {split inverter
PMOS about 2.5x NMOS for a balanced threshold} 190 4360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 4580 0 0 {name=MNTSTRK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 4550 0 0 {name=l341 lab=ytrk}
C {devices/lab_pin.sym} 470 4610 0 0 {name=l342 lab=gtrk}
C {devices/lab_pin.sym} 430 4580 0 0 {name=l343 lab=vdd}
C {devices/lab_pin.sym} 470 4580 0 0 {name=l344 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 510 4520 0 0 {name=annot_MNTSTRK ref=MNTSTRK}
T {always-on TG, matches the delay of the split inverter
carries switching current only} 640 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 4420 0 0 {name=MPTSTRK l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 4390 0 0 {name=l345 lab=gtrk}
C {devices/lab_pin.sym} 470 4450 0 0 {name=l346 lab=ytrk}
C {devices/lab_pin.sym} 430 4420 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 470 4420 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 510 4360 0 0 {name=annot_MPTSTRK ref=MPTSTRK}
T {always-on TG, PMOS half} 640 4360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4580 0 0 {name=MNDTRK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4550 0 0 {name=l349 lab=trkb}
C {devices/lab_pin.sym} 1020 4610 0 0 {name=l350 lab=vss}
C {devices/lab_pin.sym} 980 4580 0 0 {name=l351 lab=ytrk}
C {devices/lab_pin.sym} 1020 4580 0 0 {name=l352 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1060 4520 0 0 {name=annot_MNDTRK ref=MNDTRK}
T {output driver, 0.5u as the other small drivers, since a 0.3u hv NMOS
at L=0.45u puts its contacts too close to its gate contacts
swings 0 to vdd, switching current only} 1190 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4420 0 0 {name=MPDTRK l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 4390 0 0 {name=l353 lab=vdd}
C {devices/lab_pin.sym} 1020 4450 0 0 {name=l354 lab=trkb}
C {devices/lab_pin.sym} 980 4420 0 0 {name=l355 lab=ytrk}
C {devices/lab_pin.sym} 1020 4420 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1060 4360 0 0 {name=annot_MPDTRK ref=MPDTRK}
T {output driver, 0.5u as the other small drivers, since a 0.3u hv NMOS
at L=0.45u puts its contacts too close to its gate contacts
PMOS about 2.5x NMOS for a balanced threshold} 1190 4360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 4580 0 0 {name=MNETRK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 4550 0 0 {name=l357 lab=trk}
C {devices/lab_pin.sym} 1470 4610 0 0 {name=l358 lab=vss}
C {devices/lab_pin.sym} 1430 4580 0 0 {name=l359 lab=xtrk}
C {devices/lab_pin.sym} 1470 4580 0 0 {name=l360 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1510 4520 0 0 {name=annot_MNETRK ref=MNETRK}
T {complement driver, same size
swings 0 to vdd, switching current only} 1640 4520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 4420 0 0 {name=MPETRK l=0.45u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 4390 0 0 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 1470 4450 0 0 {name=l362 lab=trk}
C {devices/lab_pin.sym} 1430 4420 0 0 {name=l363 lab=xtrk}
C {devices/lab_pin.sym} 1470 4420 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1510 4360 0 0 {name=annot_MPETRK ref=MPETRK}
T {complement driver, same size
PMOS about 2.5x NMOS for a balanced threshold} 1640 4360 0 0 0.15 0.15 {}
T {Typed out by xschem/gen/gen_clkgen.py. Change the script, not this sheet.} -1400 -1000 0 0 0.3 0.3 {}

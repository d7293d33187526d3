v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=vbc}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
T {Cascoded NMOS bias mirror} -600 -560 0 0 0.4 0.4 {}
T {Master: 5 uA pin current through M2 (cascode) and M1 (unit). Gate line vbn copies 5 uA per w=2u l=2u unit.
Cascode line vbc: replica M5 at the cascode current density over R1 puts every unit drain at about 0.4 V.
Total 10 uA: 5 uA feed, 2.5 uA in M3/M4, 2.5 uA in M6/M5/R1.} -600 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l8 lab=vbc}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l9 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -240 -260 0 0 {name=annot_M2 ref=M2}
T {master cascode, same size as a unit cascode
VGS about 0.8 V, d1 = vbc - VGS = 0.4 V, 5 uA} -110 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} -280 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -320 0 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} -280 0 0 0 {name=l13 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -240 -60 0 0 {name=annot_M1 ref=M1}
T {master unit, L=2u for matching and output resistance
vbn about 0.75 V at tt, VDS = 0.4 V like every sink, 5 uA} -110 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -500 -100 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} -500 -70 0 0 {name=l15 lab=vbn}
T {20 kohm, isolates the diode node from the gate line
and with C1 filters kickback, no DC current} -390 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -500 150 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 120 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} -500 180 0 0 {name=l17 lab=vss}
T {0.94 pF gate line reservoir} -390 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -350 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l19 lab=pg}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l21 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 260 -410 0 0 {name=annot_M4 ref=M4}
T {PMOS diode for the vbc branch, long L against VDS mismatch with M6
VSG about 1.0 V, 2.5 uA} 390 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l25 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 260 -160 0 0 {name=annot_M3 ref=M3}
T {half unit on vbn: 2.5 uA into M4} 390 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -350 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l27 lab=vbc}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l29 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 760 -410 0 0 {name=annot_M6 ref=M6}
T {copies 2.5 uA into the replica, vbc about 1.2 V} 890 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l30 lab=vbc}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l31 lab=vx}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l32 lab=vbc}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l33 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 760 -160 0 0 {name=annot_M5 ref=M5}
T {cascode replica, half the width at half the current
source at vx gives the body effect of a real cascode, 2.5 uA} 890 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=R1 w=0.5u l=275u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l34 lab=vx}
C {devices/lab_pin.sym} 720 130 0 0 {name=l35 lab=vss}
T {141 kohm rppd, 2.5 uA x 141 kohm = 0.36 V at vx, plus M5 body shift
sets the drain of every unit sink} 830 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=C2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=l36 lab=vbc}
C {devices/lab_pin.sym} 500 180 0 0 {name=l37 lab=vss}
T {0.94 pF gate line reservoir} 610 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -700 150 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -700 120 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} -700 180 0 0 {name=l39 lab=vss}
T {vbn wire to every block} -640 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -700 300 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -700 270 0 0 {name=l40 lab=vbc}
C {devices/lab_pin.sym} -700 330 0 0 {name=l41 lab=vss}
T {vbc wire to every block} -640 270 0 0 0.15 0.15 {}
T {Typed out by xschem/gen/gen_bias.py. Change the script, not this sheet.} -1400 -1000 0 0 0.3 0.3 {}

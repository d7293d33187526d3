v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -600 -380 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=vbc}
C {devices/ipin.sym} -600 -350 0 0 {name=p6 lab=lp}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
T {Cascoded NMOS bias mirror} -600 -760 0 0 0.4 0.4 {}
T {Master: 5 uA pin current through M2 (cascode) and M1 (unit). Gate line vbn copies 5 uA per w=2u l=2u unit,
or 5/3 uA with lp high, when M1A and M1B join M1 and vbn falls from 0.92 V to 0.78 V at tt.
Cascode line vbc: M3 (and M3A with lp high) feeds the replica M5 over R1, which puts every unit sink's drain at 0.47 V / 0.40 V.
Total 10.8 uA at tt with lp low (5 uA feed, 2.9 uA in M3/M4, 2.9 uA in M6/M5/R1), 9.1 uA with lp high.
Levels below: lp low / lp high, at tt.} -600 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l8 lab=vbc}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l9 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -240 -260 0 0 {name=annot_M2 ref=M2}
T {master cascode, same size as a unit cascode, 5 uA in both modes
d1 = vbc - VGS = 0.47 V / 0.31 V} -110 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} -280 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -320 0 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} -280 0 0 0 {name=l13 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -240 -60 0 0 {name=annot_M1 ref=M1}
T {master unit, L=2u for matching and output resistance
vbn 0.92 V / 0.78 V, 5 uA / 1.67 uA, VDS = d1
one 2 um finger, as in the OTA's units, centred between M1A and M1B} -110 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -500 -100 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} -500 -70 0 0 {name=l15 lab=vbn}
T {20 kohm, isolates the diode node from the gate line
and with C1 filters kickback, no DC current
one serpentine of two 18.8 um legs, a dummy strip on each side} -390 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -500 150 0 0 {name=C1 model=cap_cmim w=28u l=22.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 120 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} -500 180 0 0 {name=l17 lab=vss}
T {0.94 pF gate line reservoir, 28 um by 22.3 um to fit the layout column} -390 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -350 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l19 lab=pg}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l21 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 260 -410 0 0 {name=annot_M4 ref=M4}
T {PMOS diode for the vbc branch, long L against VDS mismatch with M6
pg = 2.00 V / 2.11 V, 2.9 uA / 2.0 uA
beside M6 between two dummy fingers} 390 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l25 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 260 -160 0 0 {name=annot_M3 ref=M3}
T {half unit on vbn, 2.9 uA / 1.0 uA into M4, since its 1 um finger
carries more than half of M1's 2 um one
at the east end of M1's row, beside MD2} 390 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -350 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l27 lab=vbc}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l28 lab=pg}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l29 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 760 -410 0 0 {name=annot_M6 ref=M6}
T {copies 2.9 uA / 2.0 uA into the replica, vbc = 1.41 V / 1.21 V} 890 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l30 lab=vbc}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l31 lab=vx}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l32 lab=vbc}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l33 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 760 -160 0 0 {name=annot_M5 ref=M5}
T {cascode replica at a quarter of a unit's width, so its VGS exceeds a unit cascode's
and every sink drain sits 0.14 to 0.26 V above VDSAT over the corners in both modes,
where the half-width replica left 0.06 V at ff_hot. Its source at vx gives the body effect of a real cascode} 890 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=R1 w=0.5u l=275u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l34 lab=vx}
C {devices/lab_pin.sym} 720 130 0 0 {name=l35 lab=vss}
T {141 kohm rppd, vx = 0.40 V / 0.28 V, plus M5's VGS
sets the drain of every unit sink, one serpentine of twelve
22.55 um legs with a dummy strip on each side} 830 70 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 150 0 0 {name=C2 model=cap_cmim w=28u l=22.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=l36 lab=vbc}
C {devices/lab_pin.sym} 500 180 0 0 {name=l37 lab=vss}
T {0.94 pF gate line reservoir, 28 um by 22.3 um to fit the layout column} 610 120 0 0 0.15 0.15 {}
T {Low-power units, on with lp high} 2000 -760 0 0 0.4 0.4 {}
T {Each switch sits on the drain side of its unit, out of the gate-source loop of the mirror,
so its drop only lowers the unit's VDS. A third of every tail and sink current follows with lp high.} 2000 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -350 0 0 {name=MS1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l80 lab=d1}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l81 lab=da}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l82 lab=lp}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l83 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2060 -410 0 0 {name=annot_MS1A ref=MS1A}
T {switch of M1A, 1u/0.45u: 2.7 mV at 1.67 uA with lp high (1.9 to 3.9 mV over the corners)
off with lp low, when da rests at vss and M1A carries nothing} 2190 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=M1A l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l84 lab=da}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l86 lab=vbn}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l87 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2060 -160 0 0 {name=annot_M1A ref=M1A}
T {added unit, the size of M1, 0 / 1.67 uA
west of M1 in its row, so M1A and M1B share M1's centre} 2190 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=MS1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l88 lab=d1}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l89 lab=db}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l90 lab=lp}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l91 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2060 40 0 0 {name=annot_MS1B ref=MS1B}
T {switch of M1B, the size of MS1A} 2190 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 350 0 0 {name=M1B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l92 lab=db}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l95 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2060 290 0 0 {name=annot_M1B ref=M1B}
T {added unit, the size of M1, 0 / 1.67 uA, east of M1} 2190 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -350 0 0 {name=MS3A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -380 0 0 {name=l96 lab=pg}
C {devices/lab_pin.sym} 3120 -320 0 0 {name=l97 lab=dc}
C {devices/lab_pin.sym} 3080 -350 0 0 {name=l98 lab=lp}
C {devices/lab_pin.sym} 3120 -350 0 0 {name=l99 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 3160 -410 0 0 {name=annot_MS3A ref=MS3A}
T {switch of M3A, the size of MS1A: 12 mV at 1.0 uA with lp high,
harmless beside M3A's 2.1 V of VDS} 3290 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -100 0 0 {name=M3A l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -130 0 0 {name=l100 lab=dc}
C {devices/lab_pin.sym} 3120 -70 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l102 lab=vbn}
C {devices/lab_pin.sym} 3120 -100 0 0 {name=l103 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 3160 -160 0 0 {name=annot_M3A ref=M3A}
T {added half unit, the size of M3, 0 / 1.0 uA
With lp high it doubles M3, so the vbc branch keeps 2.0 uA instead of a third of 2.9 uA.
A third left vx at 0.16 V: vbc fell to 0.99 V, M1 left saturation (d1 = 0.14 V),
the tail copy drew 7.7 uA instead of 6.7 uA and the sinks sat 0.02 V above VDSAT.} 3290 -160 0 0 0.15 0.15 {}
T {Dummies of the layout} -600 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 500 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -280 530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} -320 500 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} -280 500 0 0 {name=l53 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 500 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 470 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} -80 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} -120 500 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -80 500 0 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MD3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 120 530 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 80 500 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 120 500 0 0 {name=l61 lab=vss}
T {MD1, MD2 at the ends of the row MD1 M1A M1 M1B MD2, MD3 beside M3A:
shorted dummies of the device each flanks, gate, drain and source on vss, no current} -600 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MD4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 320 530 0 0 {name=l63 lab=pg}
C {devices/lab_pin.sym} 280 500 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 320 500 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 500 0 0 {name=MD5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 520 530 0 0 {name=l67 lab=vbc}
C {devices/lab_pin.sym} 480 500 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 520 500 0 0 {name=l69 lab=vdd}
T {MD4 beside M4 and MD5 beside M6: end fingers of the PMOS row, which
shares its diffusions, so each is an off device from vdd to pg or vbc
with its gate on vdd, leakage only} 280 560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 500 0 0 {name=RD1 w=0.5u l=22.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 470 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 700 530 0 0 {name=l71 lab=vss}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RD2 w=0.5u l=22.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 800 530 0 0 {name=l73 lab=vss}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=RD3 w=0.5u l=18.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 900 530 0 0 {name=l75 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 500 0 0 {name=RD4 w=0.5u l=18.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l77 lab=vss}
T {RD1, RD2: dummy strips of one R1 leg beside its serpentine,
RD3, RD4: the same beside R2, both ends on vss, no current} 700 560 0 0 0.15 0.15 {}

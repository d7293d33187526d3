v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor network} -440 -560 0 0 0.6 0.6 {}
C {devices/iopin.sym} -440 -460 0 0 {name=p1 lab=sens}
C {devices/iopin.sym} -440 -440 0 0 {name=p2 lab=vo}
C {devices/iopin.sym} -440 -420 0 0 {name=p3 lab=exc}
C {devices/ipin.sym} -440 -400 0 0 {name=p4 lab=vexh}
C {devices/ipin.sym} -440 -380 0 0 {name=p5 lab=vexl}
C {devices/ipin.sym} -440 -360 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -440 -340 0 0 {name=p7 lab=rstb}
C {devices/ipin.sym} -440 -320 0 0 {name=p8 lab=exc_p}
C {devices/ipin.sym} -440 -300 0 0 {name=p9 lab=exc_pb}
C {devices/ipin.sym} -440 -280 0 0 {name=p10 lab=ref_p}
C {devices/ipin.sym} -440 -260 0 0 {name=p11 lab=ref_pb}
C {devices/iopin.sym} -440 -240 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -440 -220 0 0 {name=p13 lab=vss}

T {Feedback and reference capacitors} 0 -560 0 0 0.4 0.4 {}
T {Cf: C1 to C8, eight units of 9.08 um square (125.1 fF each, 1.5 fF/um2 plus edge),
1.001 pF in all, which sets the gain, 1 V out for 1 pF x 1 V of excitation.
Top plates on sens keep the bottom-plate parasitic off the summing node.
sens 1.4 V, vo 1.4 to 2.4 V, no DC current} 0 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -420 0 0 {name=C1
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l100 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 0 -390 0 0 {name=l101 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 70 -420 0 0 {name=C2
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 70 -450 0 0 {name=l102 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 70 -390 0 0 {name=l103 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 140 -420 0 0 {name=C3
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 140 -450 0 0 {name=l104 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 140 -390 0 0 {name=l105 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 210 -420 0 0 {name=C4
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 210 -450 0 0 {name=l106 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 210 -390 0 0 {name=l107 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 280 -420 0 0 {name=C5
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l108 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 280 -390 0 0 {name=l109 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 350 -420 0 0 {name=C6
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 350 -450 0 0 {name=l110 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 350 -390 0 0 {name=l111 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 420 -420 0 0 {name=C7
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l112 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l113 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 490 -420 0 0 {name=C8
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 490 -450 0 0 {name=l114 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 490 -390 0 0 {name=l115 sig_type=std_logic lab=vo}
T {Cref: C9 to C16, eight units of the Cf unit in one common-centroid array
with Cf, so that the nul subtraction follows Cf over corners and gradients.
Top plates on sens, bottom plates on plate (1.0 to 2.0 V), no DC current} 0 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -240 0 0 {name=C9
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l116 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l117 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 70 -240 0 0 {name=C10
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 70 -270 0 0 {name=l118 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 70 -210 0 0 {name=l119 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 140 -240 0 0 {name=C11
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l120 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 140 -210 0 0 {name=l121 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 210 -240 0 0 {name=C12
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 210 -270 0 0 {name=l122 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 210 -210 0 0 {name=l123 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 280 -240 0 0 {name=C13
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l124 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 280 -210 0 0 {name=l125 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 350 -240 0 0 {name=C14
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 350 -270 0 0 {name=l126 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 350 -210 0 0 {name=l127 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 420 -240 0 0 {name=C15
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l128 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l129 sig_type=std_logic lab=plate}
C {sg13g2_pr/cap_cmim.sym} 490 -240 0 0 {name=C16
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 490 -270 0 0 {name=l130 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 490 -210 0 0 {name=l131 sig_type=std_logic lab=plate}

T {Reset switch, closed while rst is high} 600 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -440 0 0 {name=M1
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -470 0 0 {name=l5 sig_type=std_logic lab=vo}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l6 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 660 -410 0 0 {name=l7 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 660 -440 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 760 -480 0 0 {name=annot1 ref=M1}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -280 0 0 {name=M2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 660 -310 0 0 {name=l9 sig_type=std_logic lab=vo}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l10 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l11 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 660 -280 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 760 -320 0 0 {name=annot2 ref=M2}
T {M1, M2: reset transmission gate at vref = 1.4 V.
The NMOS carries it there (440 ohm at tt, 830 at ss hot), so
R x Ctot stays under 5 ns at 8 pF and adds little
phase to the reset loop. Equal widths cancel the gate
feedthrough of the two devices.
vo = sens = 1.4 V in reset, no DC current,
up to 1 mA for a few ns when reset closes on a 1 V output} 600 -200 0 0 0.2 0.2 {}

T {Sensor driver, exc to vexh while exc_p is high, else to vexl} 1200 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -440 0 0 {name=M3
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -470 0 0 {name=l13 sig_type=std_logic lab=vexh}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l14 sig_type=std_logic lab=exc_p}
C {devices/lab_pin.sym} 1260 -410 0 0 {name=l15 sig_type=std_logic lab=exc}
C {devices/lab_pin.sym} 1260 -440 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1360 -480 0 0 {name=annot3 ref=M3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -280 0 0 {name=M4
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -310 0 0 {name=l17 sig_type=std_logic lab=vexh}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l18 sig_type=std_logic lab=exc_pb}
C {devices/lab_pin.sym} 1260 -250 0 0 {name=l19 sig_type=std_logic lab=exc}
C {devices/lab_pin.sym} 1260 -280 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1360 -320 0 0 {name=annot4 ref=M4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 -440 0 0 {name=M5
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -470 0 0 {name=l21 sig_type=std_logic lab=vexl}
C {devices/lab_pin.sym} 1620 -440 0 0 {name=l22 sig_type=std_logic lab=exc_pb}
C {devices/lab_pin.sym} 1660 -410 0 0 {name=l23 sig_type=std_logic lab=exc}
C {devices/lab_pin.sym} 1660 -440 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1760 -480 0 0 {name=annot5 ref=M5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -280 0 0 {name=M6
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -310 0 0 {name=l25 sig_type=std_logic lab=vexl}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l26 sig_type=std_logic lab=exc_p}
C {devices/lab_pin.sym} 1660 -250 0 0 {name=l27 sig_type=std_logic lab=exc}
C {devices/lab_pin.sym} 1660 -280 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1760 -320 0 0 {name=annot6 ref=M6}
T {M3 to M6: two transmission gates on the sensor plate.
The sensor (up to 8 pF plus 0.5 pF of pad) hangs on exc, so
R x C under 10 ns needs R under 1.1 kohm. Between 1.8 and 2.0 V
the NMOS is near cut-off and the PMOS carries the gate, hence
20u against 10u: 360 ohm at 2.0 V and tt (3.1 ns at 8.5 pF),
690 ohm and 5.9 ns at ss, 3.0 V and 85 C.
vexl spans 1.0 V (1 pF) to 1.9 V (8 pF), exc 1.0 to 2.0 V.
No DC current; the excitation step draws at most 2.5 mA
peak (1 V onto 1.5 pF) and 0.3 mA at 8 pF.} 1200 -200 0 0 0.2 0.2 {}

T {Reference plate driver, plate to vexh while ref_p is high, else to vexl} 2000 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 -440 0 0 {name=M7
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2060 -470 0 0 {name=l29 sig_type=std_logic lab=vexh}
C {devices/lab_pin.sym} 2020 -440 0 0 {name=l30 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 2060 -410 0 0 {name=l31 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 2060 -440 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2160 -480 0 0 {name=annot7 ref=M7}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -280 0 0 {name=M8
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2060 -310 0 0 {name=l33 sig_type=std_logic lab=vexh}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l34 sig_type=std_logic lab=ref_pb}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l35 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 2060 -280 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 2160 -320 0 0 {name=annot8 ref=M8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -440 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 -470 0 0 {name=l37 sig_type=std_logic lab=vexl}
C {devices/lab_pin.sym} 2420 -440 0 0 {name=l38 sig_type=std_logic lab=ref_pb}
C {devices/lab_pin.sym} 2460 -410 0 0 {name=l39 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 2460 -440 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2560 -480 0 0 {name=annot9 ref=M9}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -280 0 0 {name=M10
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2460 -310 0 0 {name=l41 sig_type=std_logic lab=vexl}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l42 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 2460 -250 0 0 {name=l43 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 2460 -280 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 2560 -320 0 0 {name=annot10 ref=M10}
T {M7 to M10: Cref plate driver. The load is Cref alone (1 pF
in series with the summing node), so 2u and 4u give under
2 kohm and 2 ns. Plate 1.0 to 2.0 V, no DC current,
under 0.5 mA peak on a 1 V plate step.} 2000 -200 0 0 0.2 0.2 {}

T {Reset switch dummies on sens} 2800 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 -440 0 0 {name=M11
l=0.45u
w=3.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2860 -470 0 0 {name=l53 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 2820 -440 0 0 {name=l54 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2860 -410 0 0 {name=l55 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 2860 -440 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2960 -480 0 0 {name=annot11 ref=M11}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -280 0 0 {name=M12
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2860 -310 0 0 {name=l57 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=l58 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2860 -250 0 0 {name=l59 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 2860 -280 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 2960 -320 0 0 {name=annot12 ref=M12}
T {M11, M12: shorted dummies on clocks opposite to M1, M2.
They take back the channel charge that M1 and M2 release
onto sens when reset opens, and track it over supply and
corner, since it lands on Cf as step error. M12 is half of
M2. M11 is made 3.5u, a little over half of M1, so the
residue leaves vo about 1.5 mV low at every corner, which
offsets the T/H pedestal and centres the nul-mode step
between the capacitor corners. Both sit at sens = 1.4 V
and carry no DC current.} 2800 -200 0 0 0.2 0.2 {}

T {Dummy ring} 0 140 0 0 0.4 0.4 {}
T {C17 to C36: the ring of dummy units around the 4 x 4 core of Cf and Cref,
the same unit, so that every core unit sees the same neighbours.
Both plates on vss, no current} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C17
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 230 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 70 200 0 0 {name=C18
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 70 170 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 230 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 200 0 0 {name=C19
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 230 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 210 200 0 0 {name=C20
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 210 170 0 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 230 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 200 0 0 {name=C21
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 230 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 200 0 0 {name=C22
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 350 170 0 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 230 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=C23
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 490 200 0 0 {name=C24
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 490 170 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 230 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 200 0 0 {name=C25
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 230 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 630 200 0 0 {name=C26
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 630 170 0 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 230 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C27
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 350 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 70 320 0 0 {name=C28
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 70 290 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 350 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 320 0 0 {name=C29
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 140 290 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 350 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 210 320 0 0 {name=C30
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 210 290 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 350 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 320 0 0 {name=C31
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 350 0 0 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 320 0 0 {name=C32
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 350 290 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 350 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=C33
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 350 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 490 320 0 0 {name=C34
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 490 290 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 350 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 320 0 0 {name=C35
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 350 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 630 320 0 0 {name=C36
model=cap_cmim
w=9.08e-6
l=9.08e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 630 290 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 350 0 0 {name=l171 sig_type=std_logic lab=vss}

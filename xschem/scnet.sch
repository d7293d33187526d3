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
C {sg13g2_pr/cap_cmim.sym} 0 -440 0 0 {name=C1
model=cap_cmim
w=25.77e-6
l=25.77e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l1 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l2 sig_type=std_logic lab=vo}
T {Cf = 1.000 pF (25.77 um square, 1.5 fF/um2 plus edge)
sets the gain, 1 V out for 1 pF x 1 V of excitation
top plate on sens to keep the bottom-plate
parasitic off the summing node
sens 1.4 V, vo 1.4 to 2.4 V, no DC current} 60 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -260 0 0 {name=C2
model=cap_cmim
w=25.77e-6
l=25.77e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l3 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l4 sig_type=std_logic lab=plate}
T {Cref = 1.000 pF, the same unit as Cf so that
the nul subtraction tracks Cf over corners
top plate on sens, plate 1.0 to 2.0 V
no DC current} 60 -320 0 0 0.2 0.2 {}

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

T {Wire loads} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l45 sig_type=std_logic lab=sens}
C {devices/lab_pin.sym} 0 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l47 sig_type=std_logic lab=vo}
C {devices/lab_pin.sym} 200 30 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l49 sig_type=std_logic lab=exc}
C {devices/lab_pin.sym} 400 30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l51 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 600 30 0 0 {name=l52 sig_type=std_logic lab=vss}
T {C3 to C6: estimated routing loads. sens 20 fF (pad route
and the OTA input), vo 15 fF (to the T/H and bank), exc 20 fF
(pad route), plate 5 fF (local).} 0 60 0 0 0.2 0.2 {}

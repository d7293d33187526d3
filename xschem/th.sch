v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -700 0 0 {name=p1 lab=vo}
C {devices/opin.sym} -1400 -680 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -1400 -660 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -1400 -640 0 0 {name=p4 lab=trk}
C {devices/ipin.sym} -1400 -620 0 0 {name=p5 lab=trkb}
C {devices/ipin.sym} -1400 -600 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -1400 -580 0 0 {name=p7 lab=vbc}
C {devices/iopin.sym} -1400 -560 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1400 -540 0 0 {name=p9 lab=vss}
T {Track-and-hold with unity-gain buffer} -1400 -900 0 0 0.4 0.4 {}
T {trk high: the TG tracks vo onto the 1 pF hold capacitor. trk low: hold.
Half-size dummies on the hold node, driven by the opposite phase, take back the channel charge.
Buffer: NMOS pair, PMOS mirror, PMOS common-source output, Miller Cc with nulling Rz, 15 + 50 uA.
The 50 uA sink sets the falling slew on 2 pF, which decides the 0.15 us settling of a 1 V fall.} -1400 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -300 0 0 {name=MS1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -330 0 0 {name=l10 lab=vo}
C {devices/lab_pin.sym} -980 -270 0 0 {name=l11 lab=h}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l12 lab=trk}
C {devices/lab_pin.sym} -980 -300 0 0 {name=l13 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -940 -360 0 0 {name=annot_MS1 ref=MS1}
T {sampling switch NMOS, Ron*Ch under 1 ns over 1.4 to 2.4 V at 3.0 V
vo, h 1.4 to 2.4 V, no DC current} -810 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 0 0 0 {name=MS2 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -30 0 0 {name=l14 lab=h}
C {devices/lab_pin.sym} -980 30 0 0 {name=l15 lab=vo}
C {devices/lab_pin.sym} -1020 0 0 0 {name=l16 lab=trkb}
C {devices/lab_pin.sym} -980 0 0 0 {name=l17 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -940 -60 0 0 {name=annot_MS2 ref=MS2}
T {sampling switch PMOS, carries the upper half of the range
no DC current} -810 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=MD1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l18 lab=h}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l19 lab=h}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l20 lab=trkb}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l21 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -340 -360 0 0 {name=annot_MD1 ref=MD1}
T {dummy, half of MS1, takes back the NMOS channel charge} -210 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 0 0 0 {name=MD2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l22 lab=h}
C {devices/lab_pin.sym} -380 30 0 0 {name=l23 lab=h}
C {devices/lab_pin.sym} -420 0 0 0 {name=l24 lab=trk}
C {devices/lab_pin.sym} -380 0 0 0 {name=l25 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -340 -60 0 0 {name=annot_MD2 ref=MD2}
T {dummy, half of MS2, takes back the PMOS channel charge} -210 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -700 300 0 0 {name=CH model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 270 0 0 {name=l26 lab=h}
C {devices/lab_pin.sym} -700 330 0 0 {name=l27 lab=vss}
T {1003 fF hold capacitor} -590 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l28 lab=x}
C {devices/lab_pin.sym} 320 30 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l30 lab=h}
C {devices/lab_pin.sym} 320 0 0 0 {name=l31 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 360 -60 0 0 {name=annot_M2 ref=M2}
T {non-inverting input on the hold node
small W/L for overdrive 0.2 V: slew I/Cc over gm
tail at vin - 1.0 V, 7.5 uA} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l32 lab=d1}
C {devices/lab_pin.sym} 920 30 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=fb}
C {devices/lab_pin.sym} 920 0 0 0 {name=l35 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 960 -60 0 0 {name=annot_M1 ref=M1}
T {inverting input fb, matched to M2, 7.5 uA} 1090 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -350 0 0 {name=M4 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l38 lab=d1}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 360 -410 0 0 {name=annot_M4 ref=M4}
T {mirror output, L=1u for gain
x about vdd - 1.05 V, 7.5 uA} 490 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -350 0 0 {name=M3 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l41 lab=d1}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l42 lab=d1}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l43 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 960 -410 0 0 {name=annot_M3 ref=M3}
T {mirror diode, d1 about vdd - 1.05 V, 7.5 uA} 1090 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 350 0 0 {name=MT l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l44 lab=tail}
C {devices/lab_pin.sym} 620 380 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 580 350 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 620 350 0 0 {name=l47 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 660 290 0 0 {name=annot_MT ref=MT}
T {tail, 3 units on vbn, no cascode for input headroom
tail 0.38 to 1.4 V, 15 uA} 790 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -350 0 0 {name=M5 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l50 lab=x}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1660 -410 0 0 {name=annot_M5 ref=M5}
T {second stage, 6.7 times M4 for zero systematic offset
out 1.4 to 2.4 V, 50 uA} 1790 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M7 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l52 lab=out}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l53 lab=n7}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l54 lab=vbc}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l55 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1660 -60 0 0 {name=annot_M7 ref=M7}
T {sink cascode, 10 units, keeps the sink current flat over the output range} 1790 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M6 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l56 lab=n7}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l59 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1660 240 0 0 {name=annot_M6 ref=M6}
T {sink, 10 units on vbn, n7 about 0.4 V, 50 uA} 1790 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -150 0 0 {name=RZ w=0.5u l=29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l60 lab=x}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l61 lab=z}
T {14.9 kohm nulling resistor, puts the Miller zero
in the left half-plane near p2} 1310 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 150 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l62 lab=z}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l63 lab=out}
T {603 fF Miller capacitor
sets GBW = gm1/Cc, slew 15 uA/Cc} 1310 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -1200 300 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -1200 270 0 0 {name=l64 lab=vo}
C {devices/lab_pin.sym} -1200 330 0 0 {name=l65 lab=vss}
T {vo wire} -1140 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l66 lab=out}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l67 lab=vss}
T {out wire to the pin} 2060 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l68 lab=fb}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l69 lab=vss}
T {fb wire} 2060 570 0 0 0.15 0.15 {}
T {Typed out by xschem/gen/gen_th.py. Change the script, not this sheet.} -1400 -1000 0 0 0.3 0.3 {}

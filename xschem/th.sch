v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -3400 -700 0 0 {name=p1 lab=vo}
C {devices/opin.sym} -3400 -680 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -3400 -660 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -3400 -640 0 0 {name=p4 lab=trk}
C {devices/ipin.sym} -3400 -620 0 0 {name=p5 lab=trkb}
C {devices/ipin.sym} -3400 -610 0 0 {name=p10 lab=lp}
C {devices/ipin.sym} -3400 -600 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -3400 -580 0 0 {name=p7 lab=vbc}
C {devices/iopin.sym} -3400 -560 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -3400 -540 0 0 {name=p9 lab=vss}
T {Track-and-hold with unity-gain buffer} -3400 -900 0 0 0.4 0.4 {}
T {trk high: the transmission gate tracks vo onto the hold node's 1 pF. trk low: hold.
Half-size dummies on the hold node h, driven by the opposite phase, take back the channel charge.
Buffer: NMOS pair, PMOS mirror, PMOS common-source output, Miller Cc with nulling Rz, 20 + 60 uA.
With lp high the bias lines set a third of each current, and a second Rz section joins the first.
Pair 24u/3u and mirror 6u/2u give a buffer offset sigma of 1.3 mV (30 samples, tt), under the OTA's.
Each drawn finger is its own instance, as in the extraction: a two-finger switch drawn as one ng = 2
instance once simulated a pedestal 1.5 mV higher than the extracted layout's.
Values at tt, 3.3 V, 27 C, vo = 1.9 V. Brackets give the tail at vo = 1.4 V and 2.4 V.} -3400 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -3000 -300 0 0 {name=MS1 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -2980 -330 0 0 {name=l1 lab=vo}
C {devices/lab_pin.sym} -2980 -270 0 0 {name=l2 lab=h}
C {devices/lab_pin.sym} -3020 -300 0 0 {name=l3 lab=trk}
C {devices/lab_pin.sym} -2980 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -2940 -360 0 0 {name=annot_MS1 ref=MS1}
T {sampling switch NMOS, one finger of 0.8u/0.45u, carries the lower half of the range
vo, h 1.4 to 2.4 V, no DC current} -2650 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -3000 0 0 0 {name=MS2 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -2980 -30 0 0 {name=l9 lab=h}
C {devices/lab_pin.sym} -2980 30 0 0 {name=l10 lab=vo}
C {devices/lab_pin.sym} -3020 0 0 0 {name=l11 lab=trkb}
C {devices/lab_pin.sym} -2980 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -2940 -60 0 0 {name=annot_MS2 ref=MS2}
T {sampling switch PMOS, one finger of 1.6u/0.45u, carries the upper half of the range
The gate is sized to the 10 ns R*C rule and no larger, since every extra micron adds
channel charge and coupling from vo onto h. On the extracted layout the whole hold node
settles a 10 mV step with a time constant of at most 9.0 ns over vo 1.4 to 2.4 V
(ss_hot, vo 2.0 V, where Ron is 8.2 kohm), 7.5 ns at ss_cold and 5.1 ns at tt.} -2650 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 -300 0 0 {name=MD1 l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1780 -330 0 0 {name=l25 lab=h}
C {devices/lab_pin.sym} -1780 -270 0 0 {name=l26 lab=h}
C {devices/lab_pin.sym} -1820 -300 0 0 {name=l27 lab=trkb}
C {devices/lab_pin.sym} -1780 -300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} -1740 -360 0 0 {name=annot_MD1 ref=MD1}
T {dummy, half of MS1, takes back the NMOS channel charge} -1610 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1800 0 0 0 {name=MD2 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1780 -30 0 0 {name=l29 lab=h}
C {devices/lab_pin.sym} -1780 30 0 0 {name=l30 lab=h}
C {devices/lab_pin.sym} -1820 0 0 0 {name=l31 lab=trk}
C {devices/lab_pin.sym} -1780 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} -1740 -60 0 0 {name=annot_MD2 ref=MD2}
T {dummy, half of MS2, takes back the PMOS channel charge} -1610 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -2500 400 0 0 {name=CH model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -2500 370 0 0 {name=l37 lab=h}
C {devices/lab_pin.sym} -2500 430 0 0 {name=l38 lab=vss}
T {868 fF hold capacitor, bottom plate on vss shields h.
With the buffer's 165 fF input the hold node carries 1.03 pF,
and vo sees the load that the code table was set on} -2390 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2A l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 20 30 0 0 {name=l40 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l41 lab=h}
C {devices/lab_pin.sym} 20 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=M2B l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l43 lab=x}
C {devices/lab_pin.sym} 180 30 0 0 {name=l44 lab=tail}
C {devices/lab_pin.sym} 140 0 0 0 {name=l45 lab=h}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 -60 0 0 {name=annot_M2 ref=M2A}
T {non-inverting input on the hold node, two fingers of 12u/3u
72 um2 for a 1.2 mV pair offset sigma, gm 105 uS
tail 0.92 V (0.52, 1.33), 10.3 uA} 350 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M1A l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l47 lab=d1}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l48 lab=tail}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l49 lab=fb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=M1B l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l52 lab=tail}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l53 lab=fb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1360 -60 0 0 {name=annot_M1 ref=M1A}
T {inverting input fb, matched to M2 in common centroid, 10.3 uA} 1650 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MDN1 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 380 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -20 350 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 20 350 0 0 {name=l58 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 290 0 0 {name=annot_MDN1 ref=MDN1}
T {pair dummy, one 12u/3u finger like the pair's, at the row's west end} 190 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 350 0 0 {name=MDN2 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l62 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1360 290 0 0 {name=annot_MDN2 ref=MDN2}
T {pair dummy, one 12u/3u finger like the pair's, at the row's east end} 1490 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=M4A l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l64 lab=x}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l65 lab=d1}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -350 0 0 {name=M4B l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -380 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l68 lab=x}
C {devices/lab_pin.sym} 140 -350 0 0 {name=l69 lab=d1}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 60 -410 0 0 {name=annot_M4 ref=M4A}
T {mirror output, L = 2u: gm 41 uS, well under gm1, keeps its offset share at 0.5 mV
x 2.22 V, 10.3 uA} 350 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -350 0 0 {name=M3A l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1320 -320 0 0 {name=l72 lab=d1}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l73 lab=d1}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -350 0 0 {name=M3B l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1480 -320 0 0 {name=l76 lab=d1}
C {devices/lab_pin.sym} 1440 -350 0 0 {name=l77 lab=d1}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1360 -410 0 0 {name=annot_M3 ref=M3A}
T {mirror diode, same density as M5 for zero systematic offset
d1 2.16 V, 10.3 uA} 1650 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MDP1 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 60 -760 0 0 {name=annot_MDP1 ref=MDP1}
T {mirror dummy, one 3u/2u finger like the mirror's, at the row's west end} 190 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=MDP2 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1320 -670 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1320 -700 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 1360 -760 0 0 {name=annot_MDP2 ref=MDP2}
T {mirror dummy, one 3u/2u finger like the mirror's, at the row's east end} 1490 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MTA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l87 lab=tail}
C {devices/lab_pin.sym} 20 730 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} -20 700 0 0 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 20 700 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 700 0 0 {name=MTB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 670 0 0 {name=l91 lab=tail}
C {devices/lab_pin.sym} 180 730 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 140 700 0 0 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 180 700 0 0 {name=l94 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 60 640 0 0 {name=annot_MT ref=MTA}
T {tail, 4 units on vbn, no cascode for input headroom
tail 0.52 to 1.33 V, 20.5 uA} 350 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -350 0 0 {name=M5A l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -380 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2620 -320 0 0 {name=l96 lab=out}
C {devices/lab_pin.sym} 2580 -350 0 0 {name=l97 lab=x}
C {devices/lab_pin.sym} 2620 -350 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -350 0 0 {name=M5B l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -380 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2780 -320 0 0 {name=l100 lab=out}
C {devices/lab_pin.sym} 2740 -350 0 0 {name=l101 lab=x}
C {devices/lab_pin.sym} 2780 -350 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -350 0 0 {name=M5C l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -380 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2940 -320 0 0 {name=l104 lab=out}
C {devices/lab_pin.sym} 2900 -350 0 0 {name=l105 lab=x}
C {devices/lab_pin.sym} 2940 -350 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 -350 0 0 {name=M5D l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 -380 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 3100 -320 0 0 {name=l108 lab=out}
C {devices/lab_pin.sym} 3060 -350 0 0 {name=l109 lab=x}
C {devices/lab_pin.sym} 3100 -350 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 2660 -410 0 0 {name=annot_M5 ref=M5A}
T {second stage, 4 fingers of 5u/1u, gm 261 uS sets p2 on the 2 pF load
out 1.4 to 2.4 V, 59.7 uA} 3270 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=M7A l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l111 lab=out}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l112 lab=n7}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l113 lab=vbc}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 0 0 0 {name=M7B l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 -30 0 0 {name=l115 lab=out}
C {devices/lab_pin.sym} 2780 30 0 0 {name=l116 lab=n7}
C {devices/lab_pin.sym} 2740 0 0 0 {name=l117 lab=vbc}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 0 0 0 {name=M7C l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -30 0 0 {name=l119 lab=out}
C {devices/lab_pin.sym} 2940 30 0 0 {name=l120 lab=n7}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l121 lab=vbc}
C {devices/lab_pin.sym} 2940 0 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 0 0 0 {name=M7D l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=l123 lab=out}
C {devices/lab_pin.sym} 3100 30 0 0 {name=l124 lab=n7}
C {devices/lab_pin.sym} 3060 0 0 0 {name=l125 lab=vbc}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l126 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2660 -60 0 0 {name=annot_M7 ref=M7A}
T {sink cascode, 12 units, keeps the sink current flat over the output range} 3270 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 350 0 0 {name=M6A l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 320 0 0 {name=l127 lab=n7}
C {devices/lab_pin.sym} 2620 380 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 2580 350 0 0 {name=l129 lab=vbn}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 350 0 0 {name=M6B l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l131 lab=n7}
C {devices/lab_pin.sym} 2780 380 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2740 350 0 0 {name=l133 lab=vbn}
C {devices/lab_pin.sym} 2780 350 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 350 0 0 {name=M6C l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 320 0 0 {name=l135 lab=n7}
C {devices/lab_pin.sym} 2940 380 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 2900 350 0 0 {name=l137 lab=vbn}
C {devices/lab_pin.sym} 2940 350 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 350 0 0 {name=M6D l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3100 320 0 0 {name=l139 lab=n7}
C {devices/lab_pin.sym} 3100 380 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 3060 350 0 0 {name=l141 lab=vbn}
C {devices/lab_pin.sym} 3100 350 0 0 {name=l142 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2660 290 0 0 {name=annot_M6 ref=M6A}
T {sink, 12 units on vbn, sets the falling slew on 2 pF
n7 0.39 V, 59.7 uA} 3270 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4200 -350 0 0 {name=RZ1 w=0.5u l=28.95u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 -380 0 0 {name=l143 lab=x}
C {devices/lab_pin.sym} 4200 -320 0 0 {name=l144 lab=m}
T {nulling resistor, first section, 14.8 kohm at tt
With the section switch across the second section (1.0 kohm together at tt), Rz is
the full-power 15.9 kohm that puts the Miller zero in the left half-plane near p2} 4310 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4200 -150 0 0 {name=RZ2 w=0.5u l=27.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 -180 0 0 {name=l147 lab=m}
C {devices/lab_pin.sym} 4200 -120 0 0 {name=l148 lab=z}
T {second section, 14.0 kohm at tt, shorted while lp is low
With lp high every gm falls to about 0.55 of its full-power value (gm5 261 to 144 uS
at tt), and the two sections, 28.8 kohm, keep Rz*gm5 at its full-power 4.15} 4310 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -150 0 0 {name=MZPA l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -180 0 0 {name=l149 lab=m}
C {devices/lab_pin.sym} 5420 -120 0 0 {name=l150 lab=z}
C {devices/lab_pin.sym} 5380 -150 0 0 {name=l151 lab=lp}
C {devices/lab_pin.sym} 5420 -150 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5560 -150 0 0 {name=MZPB l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 -180 0 0 {name=l153 lab=m}
C {devices/lab_pin.sym} 5580 -120 0 0 {name=l154 lab=z}
C {devices/lab_pin.sym} 5540 -150 0 0 {name=l155 lab=lp}
C {devices/lab_pin.sym} 5580 -150 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/annotate_fet_params.sym} 5460 -210 0 0 {name=annot_MZP ref=MZPA}
T {section switch PMOS, two fingers of 4u/0.45u, on while lp is low
It carries x's operating point of 1.8 to 2.6 V, where the NMOS is nearly off:
1.1 kohm at tt, 0.7 to 1.8 kohm over the corners, under a tenth of Rz} 5750 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -450 0 0 {name=MZN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -480 0 0 {name=l157 lab=m}
C {devices/lab_pin.sym} 5420 -420 0 0 {name=l158 lab=z}
C {devices/lab_pin.sym} 5380 -450 0 0 {name=l159 lab=lpb}
C {devices/lab_pin.sym} 5420 -450 0 0 {name=l160 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 5460 -510 0 0 {name=annot_MZN ref=MZN}
T {section switch NMOS, 2u/0.45u, keeps the section shorted while x slews low} 5750 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -800 0 0 {name=MIP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5420 -830 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 5420 -770 0 0 {name=l162 lab=lpb}
C {devices/lab_pin.sym} 5380 -800 0 0 {name=l163 lab=lp}
C {devices/lab_pin.sym} 5420 -800 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 -800 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 -830 0 0 {name=l165 lab=lpb}
C {devices/lab_pin.sym} 5580 -770 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 5540 -800 0 0 {name=l167 lab=lp}
C {devices/lab_pin.sym} 5580 -800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 5460 -860 0 0 {name=annot_MIP ref=MIP}
T {lp inverter for the NMOS gate, smallest contacted devices, since lp is static} 5750 -860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4200 150 0 0 {name=CC model=cap_cmim w=30u l=19.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 120 0 0 {name=l145 lab=z}
C {devices/lab_pin.sym} 4200 180 0 0 {name=l146 lab=out}
T {870 fF Miller capacitor, bottom plate on out
sets GBW = gm1/Cc, slew 20 uA/Cc = 23 V/us} 4310 120 0 0 0.15 0.15 {}

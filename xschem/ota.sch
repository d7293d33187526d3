v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} -580 -620 0 0 0.5 0.5 {}
T {Drawn with the bank in layout/core.tcl. The wire loads come from its extraction.} -580 -530 0 0 0.25 0.25 {}
T {inn is the inverting input: vo rises when inn falls.
Typical point (tt, 3.3 V, 27 C, inp = 1.4 V, vo = 1.4 V): 20 uA in the pair, 29 uA in the second stage.} -580 -570 0 0 0.25 0.25 {}
C {devices/ipin.sym} -540 -480 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -540 -450 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -540 -420 0 0 {name=p3 lab=c1}
C {devices/opin.sym} -540 -390 0 0 {name=p4 lab=vo}
C {devices/ipin.sym} -540 -360 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -540 -330 0 0 {name=p6 lab=vbc}
C {devices/iopin.sym} -540 -300 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -540 -270 0 0 {name=p8 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=M3 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l1 lab=mir}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l4 lab=mir}
C {sg13g2_pr/annotate_fet_params.sym} 60 -440 0 0 {name=annot3 ref=M3}
T {M3 mirror diode, 16u/2u in two fingers
VSG 0.94 V at 10 uA, the same as M5 at 29 uA,
so c1 sits where M5 wants it. 32 um2 and
gm 62 uS (about gmd) keep its offset near 1 mV.
mir = 2.36 V, 10 uA} 60 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 360 -380 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -380 0 0 {name=l5 lab=mir}
C {devices/lab_pin.sym} 380 -410 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 380 -380 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l8 lab=c1}
C {sg13g2_pr/annotate_fet_params.sym} 420 -440 0 0 {name=annot4 ref=M4}
T {M4 mirror output, 16u/2u, matched to M3
c1 = 2.40 V, 10 uA} 420 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M2 l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l10 lab=mir}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l12 lab=tail}
C {sg13g2_pr/annotate_fet_params.sym} 60 -210 0 0 {name=annot2 ref=M2}
T {M2 input pair, inverting side, 12u/4u, two fingers
gm/Id 7 at 10 uA gives gmd = 68 uS and a linear
range IT/gmd of 0.29 V, so the 0.26 V jump of the
summing node at 1 pF no longer slews the pair.
48 um2 gives about 1.5 mV offset sigma for the pair.
inn = 1.4 V, tail = 0.43 V, 10 uA} 60 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 360 -150 0 0 {name=M1 l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l14 lab=c1}
C {devices/lab_pin.sym} 380 -150 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 380 -120 0 1 {name=l16 lab=tail}
C {sg13g2_pr/annotate_fet_params.sym} 420 -210 0 0 {name=annot1 ref=M1}
T {M1 input pair, non-inverting side, 12u/4u, matched to M2
inp = vref = 1.4 V, c1 = 2.39 V, 10 uA (lp high: c1 = 2.53 V, 3.3 uA)} 420 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 180 80 0 0 {name=M7 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 80 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 200 50 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 200 80 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 200 110 0 1 {name=l20 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 240 20 0 0 {name=annot7 ref=M7}
T {M7 tail, four vbn units (8u/2u), 20 uA (lp high: 6.7 uA)
No cascode: tail = 0.43 V at tt and 0.37 V at ss, 3.0 V, -40 C,
both above VDSAT (0.27 and 0.25 V) plus 0.1 V.
lp high: tail = 0.53 V at tt.} 240 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 760 -380 0 0 {name=M5 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l21 lab=c1}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 780 -380 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l24 lab=vo}
C {sg13g2_pr/annotate_fet_params.sym} 820 -440 0 0 {name=annot5 ref=M5}
T {M5 second stage, 10u/0.5u
gmo = 182 uS at 29 uA puts p2 = gmo/2.2 pF at 8.3e7 rad/s.
Short L keeps its gate load on c1 at 15 fF.
VDSAT 0.23 V: vo = 2.4 V keeps 0.37 V to spare at 3.0 V.
c1 = 2.39 V, vo = 1.4 to 2.4 V, 29 uA
lp high: 10 uA, gmo = 97 uS, about 0.53 of full power} 820 -330 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 760 -150 0 0 {name=M6C l=1u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l25 lab=vbc}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l26 lab=vo}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l28 lab=sink}
C {sg13g2_pr/annotate_fet_params.sym} 820 -210 0 0 {name=annot6 ref=M6C}
T {M6C sink cascode, six vbc units (12u/1u)
Lifts the sink impedance so that M5 alone sets the
second-stage gain at both ends of the output range.
vo = 1.4 to 2.4 V, sink = 0.47 V, 29 uA
lp high: sink = 0.39 V, 10 uA} 820 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 760 80 0 0 {name=M6 l=2u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 80 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 780 50 0 1 {name=l30 lab=sink}
C {devices/lab_pin.sym} 780 80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 780 110 0 1 {name=l32 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 820 20 0 0 {name=annot8 ref=M6}
T {M6 sink, six vbn units (12u/2u), 30 uA nominal
(lp high: 10 uA), sink = 0.47 V (lp high: 0.39 V)} 820 130 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Compensation bank, Cc = C0 + code * Cu} -580 -760 0 0 0.5 0.5 {}
T {Drawn with the OTA in layout/core.tcl. Plate and wire loads come from its extraction.} -580 -630 0 0 0.25 0.25 {}
T {Unit cap_cmim 9.76u x 9.76u = 0.145 pF. C0 = 2 units = 0.29 pF, code 0 to 7 adds 0 to 1.01 pF, top 1.30 pF.
Every plate on c1 is a top plate and every switch sits on the vo side. c1 is the high-impedance node and stays
at 2.0 to 2.4 V, so the junctions of closed switches load the low-impedance vo instead, and the reset capacitor
keeps its c1 plate still when its branch reconnects. An open unit is parked on c1 and holds no charge.
Trim pins and lp sit at 0 or vdd. The reset branch joins while rst is high, with its low-power section shorted while lp is low.} -580 -710 0 0 0.25 0.25 {}
C {devices/iopin.sym} -540 -560 0 0 {name=p1 lab=c1}
C {devices/iopin.sym} -540 -530 0 0 {name=p2 lab=vo}
C {devices/ipin.sym} -540 -500 0 0 {name=p3 lab=t0}
C {devices/ipin.sym} -540 -470 0 0 {name=p4 lab=t1}
C {devices/ipin.sym} -540 -440 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} -540 -410 0 0 {name=p6 lab=rst}
C {devices/ipin.sym} -540 -380 0 0 {name=p7 lab=rstb}
C {devices/ipin.sym} -540 -365 0 0 {name=p10 lab=lp}
C {devices/iopin.sym} -540 -350 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -540 -320 0 0 {name=p9 lab=vss}

C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=C0A model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=c1}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=vo}
C {sg13g2_pr/cap_cmim.sym} 80 -500 0 0 {name=C0B model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -530 0 0 {name=l3 lab=c1}
C {devices/lab_pin.sym} 80 -470 0 0 {name=l4 lab=vo}
T {C0A, C0B, fixed part C0 = 0.29 pF
Puts the 8 pF sensor at Q 0.66 on code 0, inside the band
of Q 0.63 to 0.686 where its settling holds within 5% for
+-5% of Cc. About 4 times the 70 fF that c1 carries.
c1 = 2.39 V, vo = 1.4 to 2.4 V} 0 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=C1A model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l7 lab=c1}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l8 lab=sw0}
T {C1A, bit 0 (one unit, 0.145 pF)
With C0 it puts code 1 (0.44 pF) on the 4 pF sensor and
code 4 (0.87 pF) on the 1 pF sensor, each about 5% inside
its band of steady settling. A 0.12 pF unit left the 8 pF
sensor at Q 0.70 on code 0 and 9.7% on code 1.} 400 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=C2A model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l9 lab=c1}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l10 lab=sw1}
C {sg13g2_pr/cap_cmim.sym} 780 -500 0 0 {name=C2B model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -530 0 0 {name=l11 lab=c1}
C {devices/lab_pin.sym} 780 -470 0 0 {name=l12 lab=sw1}
T {C2A, C2B, bit 1 (two units, 0.29 pF)} 700 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 -500 0 0 {name=C3A model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l13 lab=c1}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l14 lab=sw2}
C {sg13g2_pr/cap_cmim.sym} 1080 -500 0 0 {name=C3B model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -530 0 0 {name=l15 lab=c1}
C {devices/lab_pin.sym} 1080 -470 0 0 {name=l16 lab=sw2}
C {sg13g2_pr/cap_cmim.sym} 1160 -500 0 0 {name=C3C model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -530 0 0 {name=l17 lab=c1}
C {devices/lab_pin.sym} 1160 -470 0 0 {name=l18 lab=sw2}
C {sg13g2_pr/cap_cmim.sym} 1240 -500 0 0 {name=C3D model=cap_cmim w=9.76u l=9.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -530 0 0 {name=l19 lab=c1}
C {devices/lab_pin.sym} 1240 -470 0 0 {name=l20 lab=sw2}
T {C3A to C3D, bit 2 (four units, 0.58 pF)} 1000 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=MN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l21 lab=t0}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l22 lab=sw0}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l24 lab=vo}
C {sg13g2_pr/annotate_fet_params.sym} 460 -310 0 0 {name=annotn0 ref=MN0}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP0 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l25 lab=t0b}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l26 lab=vo}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l28 lab=sw0}
C {sg13g2_pr/annotate_fet_params.sym} 460 -160 0 0 {name=annotp0 ref=MP0}
T {MN0, MP0 bit 0 switch, 2u/0.45u and 4u/0.4u
Static. Near minimum size so that the open switch
adds only a few fF. Its 1 to 2 kohm in series with
Cc stays below 1/gmo (5.5 kohm).
vo = 1.4 to 2.4 V, no DC current} 460 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 -250 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l29 lab=t1}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l30 lab=sw1}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l32 lab=vo}
C {sg13g2_pr/annotate_fet_params.sym} 760 -310 0 0 {name=annotn1 ref=MN1}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l33 lab=t1b}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l34 lab=vo}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l36 lab=sw1}
C {sg13g2_pr/annotate_fet_params.sym} 760 -160 0 0 {name=annotp1 ref=MP1}
T {MN1, MP1 bit 1 switch, same as bit 0
vo = 1.4 to 2.4 V, no DC current} 760 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -250 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l37 lab=t2}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l38 lab=sw2}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l40 lab=vo}
C {sg13g2_pr/annotate_fet_params.sym} 1060 -310 0 0 {name=annotn2 ref=MN2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l41 lab=t2b}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l42 lab=vo}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l44 lab=sw2}
C {sg13g2_pr/annotate_fet_params.sym} 1060 -160 0 0 {name=annotp2 ref=MP2}
T {MN2, MP2 bit 2 switch, same as bit 0
With 0.58 pF its R*C is under 1 ns, far above crossover.
vo = 1.4 to 2.4 V, no DC current} 1060 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MI0N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=l45 lab=t0}
C {devices/lab_pin.sym} 420 120 0 1 {name=l46 lab=t0b}
C {devices/lab_pin.sym} 420 150 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 180 0 1 {name=l48 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 460 90 0 0 {name=annoti0n ref=MI0N}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MI0P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l49 lab=t0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l52 lab=t0b}
C {sg13g2_pr/annotate_fet_params.sym} 460 240 0 0 {name=annoti0p ref=MI0P}
T {MI0N, MI0P bit 0 inverter, small static gate
t0b = vdd - t0, no DC current} 460 350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 150 0 0 {name=l53 lab=t1}
C {devices/lab_pin.sym} 720 120 0 1 {name=l54 lab=t1b}
C {devices/lab_pin.sym} 720 150 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 180 0 1 {name=l56 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 760 90 0 0 {name=annoti1n ref=MI1N}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MI1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l57 lab=t1}
C {devices/lab_pin.sym} 720 270 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 720 300 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 720 330 0 1 {name=l60 lab=t1b}
C {sg13g2_pr/annotate_fet_params.sym} 760 240 0 0 {name=annoti1p ref=MI1P}
T {MI1N, MI1P bit 1 inverter
t1b = vdd - t1, no DC current} 760 350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 150 0 0 {name=l61 lab=t2}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l62 lab=t2b}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l64 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 1060 90 0 0 {name=annoti2n ref=MI2N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MI2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l65 lab=t2}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l68 lab=t2b}
C {sg13g2_pr/annotate_fet_params.sym} 1060 240 0 0 {name=annoti2p ref=MI2P}
T {MI2N, MI2P bit 2 inverter
t2b = vdd - t2, no DC current} 1060 350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -250 0 0 {name=MK0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l83 lab=t0}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l84 lab=c1}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l86 lab=sw0}
C {sg13g2_pr/annotate_fet_params.sym} 1360 -310 0 0 {name=annotk0 ref=MK0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MK1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l87 lab=t1}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l88 lab=c1}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l90 lab=sw1}
C {sg13g2_pr/annotate_fet_params.sym} 1360 -160 0 0 {name=annotk1 ref=MK1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 50 0 0 {name=MK2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l91 lab=t2}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l92 lab=c1}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l94 lab=sw2}
C {sg13g2_pr/annotate_fet_params.sym} 1360 10 0 0 {name=annotk2 ref=MK2}
T {MK0 to MK2 park switches, 1u/0.4u, on while their bit is low
Tie the plate of an open unit to c1, so that the unit holds no charge
and the node has a DC path. A floating plate stopped the operating
point at ss, 3.0 V, -40 C with code 0. Minimum size: each adds
about 1 fF on c1. c1 = 2.0 to 2.4 V, no DC current} 1360 100 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1500 -500 0 0 {name=CRA model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l100 lab=c1}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l101 lab=rz}
C {sg13g2_pr/cap_cmim.sym} 1580 -500 0 0 {name=CRB model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -530 0 0 {name=l102 lab=c1}
C {devices/lab_pin.sym} 1580 -470 0 0 {name=l103 lab=rz}
C {sg13g2_pr/cap_cmim.sym} 1660 -500 0 0 {name=CRC model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -530 0 0 {name=l104 lab=c1}
C {devices/lab_pin.sym} 1660 -470 0 0 {name=l105 lab=rz}
C {sg13g2_pr/cap_cmim.sym} 1740 -500 0 0 {name=CRD model=cap_cmim w=28.85u l=28.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -530 0 0 {name=l106 lab=c1}
C {devices/lab_pin.sym} 1740 -470 0 0 {name=l107 lab=rz}
T {CRA to CRD reset capacitor, four 28.85u x 28.85u units = 5.0 pF
In unity gain the RHP zero gmo/Cc sits only gmo/gmd above
crossover, so a capacitor alone cannot reach 45 deg with
10 pF on vo. 5 pF with RZ gives 65 deg at 10 pF.
Four units, since a cap_cmim is at most 30 um on a side.
c1 = 2.40 V, rz = vo = 1.4 V in reset, floats in amplify} 1840 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1500 -350 0 0 {name=RZ w=1u l=27.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -380 0 0 {name=l71 lab=rz}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l72 lab=rsw}
T {RZ nulling resistor, first section, rppd 1u x 27.8u = 7.21 kohm
Trimmed for the 0.57 kohm that MNL, MPL leave across RZL at
full power, so that the two give the 7.78 kohm of the single 30u
section before, and with the reset switch 9.0 kohm = 1.66/gmo
at tt: near 2/gmo less the margin that the third pole on c1
takes, which moves the zero into the left half-plane below p2.
rz = rsw = 1.4 V in reset, no DC current with lp low or high} 1540 -370 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -200 0 0 {name=MNR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l75 lab=rst}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l76 lab=rsw}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l78 lab=rvo}
C {sg13g2_pr/annotate_fet_params.sym} 1560 -260 0 0 {name=annotnr ref=MNR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -50 0 0 {name=MPR l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -50 0 0 {name=l79 lab=rstb}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l80 lab=rvo}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1520 -20 0 1 {name=l82 lab=rsw}
C {sg13g2_pr/annotate_fet_params.sym} 1560 -110 0 0 {name=annotpr ref=MPR}
T {MNR, MPR reset branch switch, closed while rst is high
On the vo side: Crst keeps its c1 plate at 2.40 V, so the branch
rejoins without a charge step on c1. Its resistance (1.2 kohm at
tt, 2.2 kohm at ss_hot) adds to RZ.
rsw = rvo = vo = 1.4 V in reset, up to 2.4 V when open, no DC current} 1560 0 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2400 -560 0 0 {name=RZL w=1u l=33.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -590 0 0 {name=l110 lab=rvo}
C {devices/lab_pin.sym} 2400 -530 0 0 {name=l111 lab=vo}
T {RZL nulling resistor, low-power section, rppd 1u x 33.2u = 8.60 kohm
Shorted while lp is low. With lp high the tails and sinks run at a
third, and gmo falls to 0.528 of its full-power value at tt (0.522
to 0.538 over the corners, from port runs in both modes), so the
branch grows from 9.0 to 17.0 kohm and Rz*gmo stays 1.66.
Same width as RZ, so that both sections follow the same corner.
Between the reset switch and vo, not beside Crst: in amplify the
branch floats on Crst, and any capacitance there loads c1, while
here the switch and the section load only vo.
rvo = vo = 1.4 V in reset, no DC current with lp low or high} 2440 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -380 0 0 {name=MNL l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l112 lab=lpb}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l113 lab=rvo}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l115 lab=vo}
C {sg13g2_pr/annotate_fet_params.sym} 2460 -440 0 0 {name=annotnl ref=MNL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -230 0 0 {name=MPL l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -230 0 0 {name=l116 lab=lp}
C {devices/lab_pin.sym} 2420 -260 0 1 {name=l117 lab=vo}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l119 lab=rvo}
C {sg13g2_pr/annotate_fet_params.sym} 2460 -290 0 0 {name=annotpl ref=MPL}
T {MNL, MPL low-power switch, 4u/0.45u and 8u/0.4u, closed while lp is low
A transmission gate, since rvo sits at vo (1.4 to 2.4 V). Twice the
reset switch: 0.61 kohm at tt and 0.36 to 1.10 kohm over the corners
at 1.4 V, in parallel with RZL 0.34 to 0.99 kohm, so its spread moves
full-power Rz by under 0.5 kohm, about 1 deg at 8 pF.
rvo = vo, no DC current with lp low or high} 2460 -180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2400 50 0 0 {name=MILN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l120 lab=lp}
C {devices/lab_pin.sym} 2420 20 0 1 {name=l121 lab=lpb}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l123 lab=vss}
C {sg13g2_pr/annotate_fet_params.sym} 2460 -10 0 0 {name=annotiln ref=MILN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MILP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l124 lab=lp}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l127 lab=lpb}
C {sg13g2_pr/annotate_fet_params.sym} 2460 140 0 0 {name=annotilp ref=MILP}
T {MILN, MILP lp inverter, as the bit inverters
lp is a static pin, so a minimum gate serves.
lpb = vdd - lp, no DC current with lp low or high} 2460 250 0 0 0.2 0.2 {}

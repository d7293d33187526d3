* Phase generator timing
.param nul=1

* supply and clock through its source impedance
VDD vdd 0 {vdd}
VCLK clksrc 0 PULSE(0 {vdd} 0.5u 2n 2n 2.498u 5u)
RCLK clksrc clk 200
XCCLK clk 0 cparasitic C=100f
VNUL nul 0 {nul*vdd}

X1 clk nul rst rstb exc_p exc_pb ref_p ref_pb trk trkb vdd 0 clkgen

* Set the levels that the switches pass
VREF vref 0 1.4
VEXH vexh 0 2.0
VEXL vexl 0 1.0

* Load each phase net with the gates it drives in the drawn blocks
* Each load is the switch's own kit device with drain and source on the level it passes.
* Sizes are read from the scnet, th and ccbank schematics.

* Load rst and rstb with the reset gate and its dummies in scnet and the bank's reset switch
XGR1 vref rst vref 0 sg13_hv_nmos w=6u l=0.45u ng=1 m=1
XGR2 vref rst vref vdd sg13_hv_pmos w=3u l=0.45u ng=1 m=1
XGR3 vref rst vref 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XGRB1 vref rstb vref vdd sg13_hv_pmos w=6u l=0.45u ng=1 m=1
XGRB2 vref rstb vref 0 sg13_hv_nmos w=3.5u l=0.45u ng=1 m=1
XGRB3 vref rstb vref vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1

* Load exc_p and exc_pb with the sensor driver in scnet
XGE1 vexh exc_p vexh 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XGE2 vexl exc_p vexl vdd sg13_hv_pmos w=20u l=0.45u ng=4 m=1
XGEB1 vexh exc_pb vexh vdd sg13_hv_pmos w=20u l=0.45u ng=4 m=1
XGEB2 vexl exc_pb vexl 0 sg13_hv_nmos w=10u l=0.45u ng=2 m=1

* Load ref_p and ref_pb with the Cref plate driver in scnet
XGF1 vexh ref_p vexh 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XGF2 vexl ref_p vexl vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XGFB1 vexh ref_pb vexh vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XGFB2 vexl ref_pb vexl 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* Load trk and trkb with the hold gate and its dummies in th
XGT1 vref trk vref 0 sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XGT2 vref trk vref vdd sg13_hv_pmos w=8u l=0.45u ng=1 m=1
XGTB1 vref trkb vref vdd sg13_hv_pmos w=16u l=0.45u ng=1 m=1
XGTB2 vref trkb vref 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* Load each phase net with an estimate of its route
* The macro is about 200 um by 250 um with clkgen in the corner farthest from sens, so a
* route to scnet runs about 350 um on Metal2 and Metal3. rst and rstb also branch 50 um to
* the core's west edge and run 50 um inside the bank to its switch, 450 um in all. trk and
* trkb reach th beside the core in about 250 um. The route takes 0.15 fF/um (wire_c), the
* middle of 0.1 to 0.2 fF/um for a 0.3 um line beside its neighbours. Between those two
* ends the least gap of the extracted cell at ff_cold moved by 0.03 ns.
.param wire_c=0.15f
XWR1 rst 0 cparasitic C={450*wire_c}
XWR2 rstb 0 cparasitic C={450*wire_c}
XWE1 exc_p 0 cparasitic C={350*wire_c}
XWE2 exc_pb 0 cparasitic C={350*wire_c}
XWF1 ref_p 0 cparasitic C={350*wire_c}
XWF2 ref_pb 0 cparasitic C={350*wire_c}
XWT1 trk 0 cparasitic C={250*wire_c}
XWT2 trkb 0 cparasitic C={250*wire_c}

* Step at 0.2 ns with at most 2 ns between points
* On the extracted cell at ff_cold and ss_hot this reads every gap within 0.06 ns
* of a run held to 0.2 ns steps, on the low side, in a fifth of the time.
.tran 0.2n 8.1u 0 2n
.save v(vdd) v(clk) v(rst) v(rstb) v(exc_p) v(exc_pb) v(ref_p) v(ref_pb) v(trk) v(trkb) i(VDD)

.control
set num_threads=1
run

let half = v(vdd)[0]/2

* Read the gaps around the falling clock at 8 us and the rising clock at 5.5 us
let ph_clk = v(clk)
let ph_rst = v(rst)
let ph_rstb = v(rstb)
let ph_exc_p = v(exc_p)
let ph_exc_pb = v(exc_pb)
let ph_ref_p = v(ref_p)
let ph_ref_pb = v(ref_pb)
let ph_trk = v(trk)
let ph_trkb = v(trkb)
let t_fall = 7.9u
let t_rise = 5.4u
source $ROOT/benches/phase_gaps.inc

* average the supply current over the last full period
meas tran idd avg i(VDD) from=3.05u to=8.05u
let idd_ua = -idd*1e6

echo "idd_ua = $&idd_ua"
.endc
.end

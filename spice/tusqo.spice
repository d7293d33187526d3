* Tusqo readout and top level

.subckt readout vdd vss clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out vo_amp vo_net fb
xbias ibias vbn vbc lp vdd vss bias
xclkgen clk nul rst rstb exc_p exc_pb ref_p ref_pb trk trkb vdd vss clkgen
xcore vref sens c1 vo_amp t0 t1 t2 rst rstb lp vbn vbc vdd vss core
xscnet sens vo_net exc vexh vexl rst rstb exc_p exc_pb ref_p ref_pb vdd vss scnet
xth vo_net out fb trk trkb lp vbn vbc vdd vss th
.ends readout

.subckt tusqo vdd vss clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out
xreadout vdd vss clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out vo vo out readout
.ends tusqo

* Second readout as a load test of sens and vo

* supply and bias feed
vload_sup load_vdd 0 {vdd}
iload_bias load_vdd load_ibias dc 5u

* reference pins, with no step on the sensor plate
vload_vref load_vref_src 0 1.4
rload_vref load_vref_src load_vref 20
cload_vref load_vref 0 1n
vload_vexh load_vexh_src 0 2.0
rload_vexh load_vexh_src load_vexh 20
cload_vexh load_vexh 0 1n
vload_vexl load_vexl_src 0 2.0
rload_vexl load_vexl_src load_vexl 20
cload_vexl load_vexl 0 1n

* clock held low for the amplify phase
vload_clk load_clk_src 0 0
rload_clk load_clk_src load_clk 100

* code 0 and nul low
vload_t0 load_t0 0 0
vload_t1 load_t1 0 0
vload_t2 load_t2 0 0
vload_nul load_nul 0 0
vload_lp load_lp 0 {lp*vdd}

* output load, tracking
cload_out load_out 0 2p

* AC holds and drives of sens and vo, and the hold of c1
vload_sens_ac load_sens_ac 0 dc 0 ac 0
cload_sens_ac load_sens_ac load_sens 1
vload_net_ac load_net_ac 0 dc 0 ac 0
cload_net_ac load_net_ac load_vo_net 1
cload_c1 xload.c1 0 1

* AC drive of exc, off unless a run turns it on
vload_exc_ac load_exc_ac 0 dc 0 ac 0
cload_exc_ac load_exc_ac load_exc 1

* Join the core's output through a source that reads its share of the current
vload_core load_vo_net load_vo_amp 0

* DC path across Cf for the open summing node
lload_fb load_sens load_vo_net 1g

* Start the operating point search at vref, with the phases as the clock sets them
.nodeset v(load_sens)=1.4 v(load_vo_amp)=1.4 v(load_vo_net)=1.4 v(load_out)=1.4
.nodeset v(xload.rst)=0 v(xload.rstb)={vdd} v(xload.exc_p)=0 v(xload.exc_pb)={vdd} v(xload.ref_p)=0 v(xload.ref_pb)={vdd} v(xload.trk)={vdd} v(xload.trkb)=0

xload load_vdd 0 load_clk load_ibias load_vref load_vexh load_vexl load_t0 load_t1 load_t2 load_nul load_lp load_sens load_exc load_out load_vo_amp load_vo_net load_out readout

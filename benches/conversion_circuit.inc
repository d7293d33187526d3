* Clocked conversion bench around tusqo, read by conversion.sp and speedup.sp.
* The deck sets csens, pad, nul, lp, excite and the supply ripple and includes codes.inc, core.spice and tusqo.spice first.

* excitation of the sensor
.param vexh_v=2.0
.param vexl_v={nul > 0.5 ? vexh_v - 1p/(csens - 1p) : vexh_v - 1p/csens}

* supply with the ripple that the deck sets, and bias feed
vsup vdd 0 dc {vdd} sin({vdd} {ripple_v} {ripple_hz} 0 0 {ripple_deg})
ibias vdd ibias dc 5u

* Give the bias pin its pad and the pad's leakage, since a node that only the ideal feed and a
* cascode drain drive stalled the transient at clock edges at ff_cold
cpad_ibias ibias 0 0.5p
rleak_ibias ibias 0 1g

* reference pins
vvref vref_src 0 1.4
rvref vref_src vref 20
cvref vref 0 1n
vvexh vexh_src 0 {vexh_v}
rvexh vexh_src vexh 20
cvexh vexh 0 1n
* The low level steps down after the first period, unless excite is 0
.param vexl_step={excite > 0.5 ? vexl_v : vexh_v}
vvexl vexl_src 0 pwl(0 {vexh_v} 5.1u {vexh_v} 5.2u {vexl_step})
rvexl vexl_src vexl 20
cvexl vexl 0 1n

* clock, reset while high
vclk clk_src 0 pulse({vdd} 0 2.5u 2n 2n {2.5u - 2n} 5u)
rclk clk_src clk 100

* trim and mode pins
.include $ROOT/benches/trim_pins.inc
vnul nul_src 0 {nul*vdd}
rnul nul_src nul 1k
vlp lp_src 0 {lp*vdd}
rlp lp_src lp 1k

* sensor with its pads, and the output load
cx exc sens {csens}
cpad_sens sens 0 {pad}
cpad_exc exc 0 {pad}
cout out 0 2p

* Start the operating point search at vref, where the loops settle
.nodeset v(sens)=1.4 v(xdut.vo)=1.4

xdut vdd 0 clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out tusqo

* Give the floating hold node a DC path, since the run starts in hold
.option rshunt=1e12

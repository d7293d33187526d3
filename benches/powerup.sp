Tusqo power-up
.param csens=8p
.param lp=0
.include $ROOT/benches/codes.inc
.include $ROOT/benches/codes_lp.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* excitation of the sensor
.param vexh_v=2.0
.param vexl_v={vexh_v - 1p/csens}

* supply ramp
vsup vdd_src 0 pwl(0 0 10u {vdd})
rsup vdd_src vdd 1

* Feed the bias as a current source with 0.2 V compliance, so it follows the ramp and never lifts ibias above vdd
bbias vdd ibias i=5u*tanh(max(v(vdd,ibias), 0)/0.2)
cpad_ibias ibias 0 0.5p
rleak_ibias ibias 0 1g

* Clamp the reference pins at the supply while it ramps
bvref vref_src 0 v=min(1.4, v(vdd_src))
rvref vref_src vref 20
cvref vref 0 1n
bvexh vexh_src 0 v=min({vexh_v}, v(vdd_src))
rvexh vexh_src vexh 20
cvexh vexh 0 1n
bvexl vexl_src 0 v=min({vexl_v}, v(vdd_src))
rvexl vexl_src vexl 20
cvexl vexl 0 1n

* clock at the supply level, reset while high
vphase phase 0 pulse(1 0 2.5u 2n 2n {2.5u - 2n} 5u)
bclk clk_src 0 v=v(phase)*v(vdd_src)
rclk clk_src clk 100

* trim and mode pins
.include $ROOT/benches/trim_pins.inc
rnul nul 0 1k
blp lp_src 0 v={lp}*v(vdd)
rlp lp_src lp 1k

* sensor with its pads, and the output load
cx exc sens {csens}
cpad_sens sens 0 0.5p
cpad_exc exc 0 0.5p
cout out 0 2p

xdut vdd 0 clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out tusqo

* Give the floating hold node a DC path, since the run starts in hold
.option rshunt=1e12

.control
set num_threads=1
save v(out) v(vdd) v(clk)

* Start from the operating point with every supply at 0
tran 1n 51.3u 0 4n

* Check that the clock starts the third conversion after the ramp on time
meas tran vdd_v find v(vdd) at=20u
let half = vdd_v/2
let t_fall_third = -1
meas tran t_fall_third when v(clk)=$&half fall=1 from=20u
if t_fall_third < 22u or t_fall_third > 23u
  echo "error: the amplify phase of the third conversion does not start at 22.5 us"
  quit 1
end

* Read the held outputs mid-hold
let held_third_v = -1
let held_steady_v = -1
meas tran held_third_v find v(out) at=26.25u
meas tran held_steady_v find v(out) at=51.25u
if held_third_v < 0 or held_steady_v < 0
  echo "error: a held output was not measured"
  quit 1
end
let err_mv = abs(held_third_v - held_steady_v)*1e3

echo "err_mv = $&err_mv"
echo "held_third_v = $&held_third_v"
echo "held_steady_v = $&held_steady_v"
.endc
.end

Tusqo code speed-up at 8 pF
.param csens=8p
.param nul=0
.include $ROOT/benches/codes.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* own code of the sensor, which the second run swaps for the 1 pF code
.param code={csens < 2.5p ? code_1p : (csens < 6p ? code_4p : code_8p)}
.param bit2={floor(code/4)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}
.param vexh_v=2.0
.param vexl_v={nul > 0.5 ? vexh_v - 1p/(csens - 1p) : vexh_v - 1p/csens}

* supply and bias feed
vsup vdd 0 {vdd}
ibias vdd ibias dc 5u

* reference pins
vvref vref_src 0 1.4
rvref vref_src vref 20
cvref vref 0 1n
vvexh vexh_src 0 {vexh_v}
rvexh vexh_src vexh 20
cvexh vexh 0 1n
vvexl vexl_src 0 pwl(0 {vexh_v} 5.1u {vexh_v} 5.2u {vexl_v})
rvexl vexl_src vexl 20
cvexl vexl 0 1n

* clock, reset while high
vclk clk_src 0 pulse({vdd} 0 2.5u 2n 2n {2.5u - 2n} 5u)
rclk clk_src clk 100

* trim and mode pins
vt0 t0_src 0 {bit0*vdd}
rt0 t0_src t0 1k
vt1 t1_src 0 {bit1*vdd}
rt1 t1_src t1 1k
vt2 t2_src 0 {bit2*vdd}
rt2 t2_src t2 1k
vnul nul_src 0 {nul*vdd}
rnul nul_src nul 1k

* sensor with its pads, and the output load
cx exc sens {csens}
cpad_sens sens 0 0.5p
cpad_exc exc 0 0.5p
cout out 0 2p

* Start the operating point search at vref, where the loops settle
.nodeset v(sens)=1.4 v(xdut.vo)=1.4

xdut vdd 0 clk ibias vref vexh vexl t0 t1 t2 nul sens exc out tusqo

* Give the floating hold node a DC path, since the run starts in hold
.option rshunt=1e12

.control
set num_threads=1
save v(out) v(clk) v(vdd) v(t0) v(t1) v(t2)

* Run the conversion on the own code (run 0), then on the 1 pF code (run 1)
foreach run 0 1
  if $run = 1
    alterparam code=code_1p
    reset
  end
  tran 1n 15u 0 4n
  meas tran vdd_v find v(vdd) at=1u
  let half = vdd_v/2
  meas tran t_fall2 when v(clk)=$&half fall=2
  meas tran t_fall3 when v(clk)=$&half fall=3
  meas tran v_final2 find v(out) at=9.98u
  meas tran v_final3 find v(out) at=14.98u
  let error2 = abs(v(out) - v_final2)
  let error3 = abs(v(out) - v_final3)
  meas tran t_exit2 when error2=1m cross=last from=7.5u to=9.98u
  meas tran t_exit3 when error3=1m cross=last from=12.5u to=14.98u
  let settle2 = t_exit2 - t_fall2
  let settle3 = t_exit3 - t_fall3
  let settle = (settle2 + settle3 + abs(settle2 - settle3))/2
  set settle_$run = $&settle
  let code_pins = (v(t0) + 2*v(t1) + 4*v(t2))/vdd_v
  meas tran code_level find code_pins at=1u
  let code_read = floor(code_level + 0.5)
  echo "settling with code $&code_read: $&settle s"
end

let ratio = $settle_0/$settle_1
echo "ratio = $&ratio"
.endc
.end

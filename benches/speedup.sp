Tusqo code speed-up at 8 pF
.param csens=8p
.include $ROOT/benches/codes.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* own code of the sensor and the 1 pF code
.param code_own={csens < 2.5p ? code_1p : (csens < 6p ? code_4p : code_8p)}
.param code_ref=code_1p
.param vexh_v=2.0
.param vexl_v={vexh_v - 1p/csens}

* supply
vsup vdd 0 {vdd}

* bench of the instance on its own code, its operating point search starting at vref
ibias_own vdd ibias_own dc 5u
vvref_own vref_own_src 0 1.4
rvref_own vref_own_src vref_own 20
cvref_own vref_own 0 1n
vvexh_own vexh_own_src 0 {vexh_v}
rvexh_own vexh_own_src vexh_own 20
cvexh_own vexh_own 0 1n
vvexl_own vexl_own_src 0 pwl(0 {vexh_v} 5.1u {vexh_v} 5.2u {vexl_v})
rvexl_own vexl_own_src vexl_own 20
cvexl_own vexl_own 0 1n
vclk_own clk_own_src 0 pulse({vdd} 0 2.5u 2n 2n {2.5u - 2n} 5u)
rclk_own clk_own_src clk_own 100
vt0_own t0_own_src 0 {(code_own - 2*floor(code_own/2))*vdd}
rt0_own t0_own_src t0_own 1k
vt1_own t1_own_src 0 {(floor(code_own/2) - 2*floor(code_own/4))*vdd}
rt1_own t1_own_src t1_own 1k
vt2_own t2_own_src 0 {floor(code_own/4)*vdd}
rt2_own t2_own_src t2_own 1k
vnul_own nul_own 0 0
cx_own exc_own sens_own {csens}
cpad_sens_own sens_own 0 0.5p
cpad_exc_own exc_own 0 0.5p
cout_own out_own 0 2p
.nodeset v(sens_own)=1.4 v(x_own.vo)=1.4
x_own vdd 0 clk_own ibias_own vref_own vexh_own vexl_own t0_own t1_own t2_own nul_own sens_own exc_own out_own tusqo

* bench of the instance on the 1 pF code, its operating point search starting at vref
ibias_ref vdd ibias_ref dc 5u
vvref_ref vref_ref_src 0 1.4
rvref_ref vref_ref_src vref_ref 20
cvref_ref vref_ref 0 1n
vvexh_ref vexh_ref_src 0 {vexh_v}
rvexh_ref vexh_ref_src vexh_ref 20
cvexh_ref vexh_ref 0 1n
vvexl_ref vexl_ref_src 0 pwl(0 {vexh_v} 5.1u {vexh_v} 5.2u {vexl_v})
rvexl_ref vexl_ref_src vexl_ref 20
cvexl_ref vexl_ref 0 1n
vclk_ref clk_ref_src 0 pulse({vdd} 0 2.5u 2n 2n {2.5u - 2n} 5u)
rclk_ref clk_ref_src clk_ref 100
vt0_ref t0_ref_src 0 {(code_ref - 2*floor(code_ref/2))*vdd}
rt0_ref t0_ref_src t0_ref 1k
vt1_ref t1_ref_src 0 {(floor(code_ref/2) - 2*floor(code_ref/4))*vdd}
rt1_ref t1_ref_src t1_ref 1k
vt2_ref t2_ref_src 0 {floor(code_ref/4)*vdd}
rt2_ref t2_ref_src t2_ref 1k
vnul_ref nul_ref 0 0
cx_ref exc_ref sens_ref {csens}
cpad_sens_ref sens_ref 0 0.5p
cpad_exc_ref exc_ref 0 0.5p
cout_ref out_ref 0 2p
.nodeset v(sens_ref)=1.4 v(x_ref.vo)=1.4
x_ref vdd 0 clk_ref ibias_ref vref_ref vexh_ref vexl_ref t0_ref t1_ref t2_ref nul_ref sens_ref exc_ref out_ref tusqo

* Give the floating hold node a DC path, since the run starts in hold
.option rshunt=1e12

.control
set num_threads=1
save v(out_own) v(out_ref) v(clk_own) v(clk_ref) v(vdd)
tran 1n 15u 0 4n

* Find the clock threshold
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2

* Take the settling with the own code
meas tran t_fall2_own when v(clk_own)=$&half fall=2
meas tran t_fall3_own when v(clk_own)=$&half fall=3
meas tran v_final2_own find v(out_own) at=9.98u
meas tran v_final3_own find v(out_own) at=14.98u
let error2_own = abs(v(out_own) - v_final2_own)
let error3_own = abs(v(out_own) - v_final3_own)
meas tran t_exit2_own when error2_own=1m cross=last from=7.5u to=9.98u
meas tran t_exit3_own when error3_own=1m cross=last from=12.5u to=14.98u
let settle2_own = t_exit2_own - t_fall2_own
let settle3_own = t_exit3_own - t_fall3_own
let settle_own = (settle2_own + settle3_own + abs(settle2_own - settle3_own))/2

* Take the settling with the 1 pF code
meas tran t_fall2_ref when v(clk_ref)=$&half fall=2
meas tran t_fall3_ref when v(clk_ref)=$&half fall=3
meas tran v_final2_ref find v(out_ref) at=9.98u
meas tran v_final3_ref find v(out_ref) at=14.98u
let error2_ref = abs(v(out_ref) - v_final2_ref)
let error3_ref = abs(v(out_ref) - v_final3_ref)
meas tran t_exit2_ref when error2_ref=1m cross=last from=7.5u to=9.98u
meas tran t_exit3_ref when error3_ref=1m cross=last from=12.5u to=14.98u
let settle2_ref = t_exit2_ref - t_fall2_ref
let settle3_ref = t_exit3_ref - t_fall3_ref
let settle_ref = (settle2_ref + settle3_ref + abs(settle2_ref - settle3_ref))/2

* Compare the two codes
let ratio = settle_own/settle_ref
let own_us = settle_own*1e6
let ref_us = settle_ref*1e6
echo "settling at 8 pF: $&own_us us with its own code, $&ref_us us with the 1 pF code"
echo "ratio = $&ratio"
.endc
.end

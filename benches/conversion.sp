Tusqo conversion
.param csens=1p
.param pad=0.5p
.param nul=0
.param lp=0
.param ripple_v=0
.param ripple_hz=1meg
.param ripple_deg=0
.param excite=1
.include $ROOT/benches/codes.inc
.include $ROOT/benches/codes_lp.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* clocked conversion bench: pins, sensor, output load and the readout
.include $ROOT/benches/conversion_circuit.inc

.control
set num_threads=1
save v(out) v(clk) v(vref) v(vdd) i(vsup)
save v(xdut.xreadout.rst) v(xdut.xreadout.rstb) v(xdut.xreadout.exc_p) v(xdut.xreadout.exc_pb)
save v(xdut.xreadout.ref_p) v(xdut.xreadout.ref_pb) v(xdut.xreadout.trk) v(xdut.xreadout.trkb)
tran 1n 16.3u 0 4n

* Find the clock edges and the settled values
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
meas tran t_fall2 when v(clk)=$&half fall=2
meas tran t_fall3 when v(clk)=$&half fall=3
meas tran v_final2 find v(out) at=9.98u
meas tran v_final3 find v(out) at=14.98u

* Take the last exit from the 1 mV band
let error2 = abs(v(out) - v_final2)
let error3 = abs(v(out) - v_final3)
meas tran t_exit2 when error2=1m cross=last from=7.5u to=9.98u
meas tran t_exit3 when error3=1m cross=last from=12.5u to=14.98u
let settle2 = t_exit2 - t_fall2
let settle3 = t_exit3 - t_fall3
let settle = (settle2 + settle3 + abs(settle2 - settle3))/2
let settle_us = settle*1e6

* Read the held step and the supply power
meas tran v_hold find v(out) at=16.25u
meas tran v_ref find v(vref) at=16.25u
let step_v = v_hold - v_ref
meas tran i_supply avg i(vsup) from=10u to=15u
let power_mw = -i_supply*vdd_v*1e3

echo "settle_us = $&settle_us"
echo "step_v = $&step_v"
echo "power_mw = $&power_mw"
echo "settling of the second and third conversion: $&settle2 s, $&settle3 s"

* Read the gaps on the macro's own phase nets, which all switch with nul high
let nul_level = @vnul[dc]
if nul_level > 0.5
  let half = vdd_v/2
  let ph_clk = v(clk)
  let ph_rst = v(xdut.xreadout.rst)
  let ph_rstb = v(xdut.xreadout.rstb)
  let ph_exc_p = v(xdut.xreadout.exc_p)
  let ph_exc_pb = v(xdut.xreadout.exc_pb)
  let ph_ref_p = v(xdut.xreadout.ref_p)
  let ph_ref_pb = v(xdut.xreadout.ref_pb)
  let ph_trk = v(xdut.xreadout.trk)
  let ph_trkb = v(xdut.xreadout.trkb)
  let t_fall = 7.4u
  let t_rise = 9.9u
  source $ROOT/benches/phase_gaps.inc
end
.endc
.end

Tusqo code speed-up at 8 pF
.param csens=8p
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

* clocked conversion bench: pins, sensor, output load and the readout, on the sensor's own code,
* which the second run swaps for the 1 pF code
.include $ROOT/benches/conversion_circuit.inc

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

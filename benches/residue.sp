Tusqo zero-input residue
.param csens=4p
.param pad=0.5p
.param nul=0
.param lp=0
.param ripple_v=0
.param ripple_hz=1meg
.param ripple_deg=0
.param excite=0
.include $ROOT/benches/codes.inc
.include $ROOT/benches/codes_lp.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* clocked conversion bench with vexl held at vexh, so the first period converts a zero step
.include $ROOT/benches/conversion_circuit.inc

.control
set num_threads=1
save v(out) v(vref) v(clk) v(vdd)
tran 1n 6.3u 0 4n

* Find the first falling clock edge
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
meas tran t_fall1 when v(clk)=$&half fall=1

* Read the held output against vref in the middle of the next hold
* One period is enough: a two-period run at tt held the same value within 0.01 mV.
let t_hold = t_fall1 + 3.75u
meas tran v_hold find v(out) at=$&t_hold
meas tran v_ref find v(vref) at=$&t_hold
let residue_mv = (v_hold - v_ref)*1e3

echo "residue_mv = $&residue_mv"
.endc
.end

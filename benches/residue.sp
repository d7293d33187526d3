Tusqo zero-input residue
.param csens=4p
.param pad=0.5p
.param nul=0
.param excite=0
.include $ROOT/benches/codes.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* clocked conversion bench with vexl held at vexh, so the first period converts a zero step
.include $ROOT/benches/conversion_circuit.inc

.control
set num_threads=1
save v(out) v(vref) v(clk) v(vdd)
tran 1n 6.3u 0 4n

* Check that the clock fell once before the hold
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v/2
meas tran t_fall1 when v(clk)=$&half fall=1
if t_fall1 > 3u
  echo "residue: first falling clock edge at $&t_fall1 s, expected 2.5 us"
  quit 1
end

* Read the held output of the first conversion against vref
* One period is enough: a two-period run at tt held the same value within 0.01 mV.
meas tran v_hold find v(out) at=6.25u
meas tran v_ref find v(vref) at=6.25u
let residue_mv = (v_hold - v_ref)*1e3

echo "residue_mv = $&residue_mv"
.endc
.end

Tusqo supply ripple
.param csens=8p
.param pad=0.5p
.param nul=0
.param lp=0
.param ripple_v=10m
.param ripple_hz=1meg
.param ripple_deg=0
.param excite=1
.include $ROOT/benches/codes.inc
.include $ROOT/benches/codes_lp.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* clocked conversion bench, its supply carrying the ripple
.include $ROOT/benches/conversion_circuit.inc

.control
set num_threads=1
save v(out) v(vref) v(vdd)

* Hold the three results with the ripple in phase (run 0), in quadrature (run 1) and without it (run 2)
* The clock is a multiple of 100 kHz, so each result sees the same ripple phase in every run, and the
* quadrature pair gives the move at the worst phase.
let ripple_level = 0
let ripple_level = @vsup[sin][1]
if ripple_level <= 0
  echo "error: the supply carries no ripple"
  quit 1
end
foreach run 0 1 2
  if $run = 1
    alterparam ripple_deg=90
    reset
  end
  if $run = 2
    alterparam ripple_v=0
    reset
  end
  tran 1n 16.3u 0 4n
  let held1 = 1e6
  let held2 = 1e6
  let held3 = 1e6
  meas tran held1 find v(out) at=6.25u
  meas tran held2 find v(out) at=11.25u
  meas tran held3 find v(out) at=16.25u
  if abs(held1) > 10 or abs(held2) > 10 or abs(held3) > 10
    echo "error: no held result in the $run run"
    quit 1
  end
  set held1_$run = $&held1
  set held2_$run = $&held2
  set held3_$run = $&held3
end

* Take the moves of each result, and the worst of the three
let sine1 = 1000*($held1_0 - $held1_2)
let sine2 = 1000*($held2_0 - $held2_2)
let sine3 = 1000*($held3_0 - $held3_2)
let cosine1 = 1000*($held1_1 - $held1_2)
let cosine2 = 1000*($held2_1 - $held2_2)
let cosine3 = 1000*($held3_1 - $held3_2)
let move1 = sqrt(sine1^2 + cosine1^2)
let move2 = sqrt(sine2^2 + cosine2^2)
let move3 = sqrt(sine3^2 + cosine3^2)
echo "conversion 1: held $held1_2 V, move $&sine1 mV in phase, $&cosine1 mV in quadrature"
echo "conversion 2: held $held2_2 V, move $&sine2 mV in phase, $&cosine2 mV in quadrature"
echo "conversion 3: held $held3_2 V, move $&sine3 mV in phase, $&cosine3 mV in quadrature"
let worst = move1
if move2 > worst
  let worst = move2
end
if move3 > worst
  let worst = move3
end
echo "ripple_mv = $&worst"
.endc
.end

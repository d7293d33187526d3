Tusqo track-and-hold pedestal
.param lp=0
.param rsource=5k
.include $ROOT/build/netlist/bias.spice

* supply and the bias cell from the bench current
vsup vdd 0 {vdd}
ibias vdd ibias dc 5u
vlp lp 0 {lp*vdd}
xbias ibias vbn vbc lp vdd 0 bias

* Drive vo at the two range ends and the middle, changing level during each hold
* The 5 kohm source is near 1/gmo of the OTA at the edge rate, and 1 pF stands for
* the network's load on vo.
vsource source 0 pwl(0 1.4 4u 1.4 4.01u 1.9 8u 1.9 8.01u 2.4)
rsource source vo {rsource}
csource vo 0 1p

* Hold at 3, 7 and 11 us with 2 ns edges through a gate driver's resistance
vtrk trk_src 0 pulse({vdd} 0 3u 2n 2n 1.5u 4u)
rtrk trk_src trk 200
vtrkb trkb_src 0 pulse(0 {vdd} 3u 2n 2n 1.5u 4u)
rtrkb trkb_src trkb 200

* buffer in unity gain on the 2 pF pin load
xdut vo out out trk trkb lp vbn vbc vdd 0 th
cout out 0 2p

.nodeset v(vo)=1.4 v(out)=1.4

.control
set num_threads=1
save v(out)
tran 1n 12u 0 2n

* Read out before each hold edge and 0.8 us into the hold
* A failed meas keeps the sentinel, which stops the run.
let edge = 3u
let worst = 0
foreach name pedestal_low_mv pedestal_middle_mv pedestal_high_mv
  let before = 1e6
  let held = 1e6
  let t_before = edge - 1n
  let t_held = edge + 0.8u
  meas tran before find v(out) at=$&t_before
  meas tran held find v(out) at=$&t_held
  if abs(before) > 10 or abs(held) > 10
    echo "error: no output reading for $name"
    quit 1
  end
  let pedestal = 1000*(held - before)
  echo "$name = $&pedestal"
  if abs(pedestal) > abs(worst)
    let worst = pedestal
  end
  let edge = edge + 4u
end
echo "pedestal_mv = $&worst"
.endc
.end

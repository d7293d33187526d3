Tusqo track-and-hold feedthrough from vo in hold
.param lp=0
.param rsource=5k
.include $ROOT/build/netlist/bias.spice

* supply and the bias cell from the bench current
vsup vdd 0 {vdd}
ibias vdd ibias dc 5u
vlp lp 0 {lp*vdd}
xbias ibias vbn vbc lp vdd 0 bias

* Track vo at the top of its range, hold at 2 us, then return vo to vref at 2.5 us
* The second track-and-hold holds the same value with its vo still, so that
* droop and the hold edge cancel in the difference of the two outputs.
vsource source 0 pwl(0 2.4 2.5u 2.4 2.51u 1.4)
rsource source vo {rsource}
csource vo 0 1p
vstill still 0 2.4
rstill still vo_still {rsource}
cstill vo_still 0 1p

* hold edge through a gate driver's resistance
vtrk trk_src 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rtrk trk_src trk 200
vtrkb trkb_src 0 pwl(0 0 2u 0 2.002u {vdd})
rtrkb trkb_src trkb 200

* both buffers in unity gain on the 2 pF pin load
xdut vo out out trk trkb lp vbn vbc vdd 0 th
cout out 0 2p
xstill vo_still out_still out_still trk trkb lp vbn vbc vdd 0 th
cout_still out_still 0 2p

.nodeset v(vo)=2.4 v(out)=2.4 v(vo_still)=2.4 v(out_still)=2.4

.control
set num_threads=1
save v(vo) v(vo_still) v(out) v(out_still)
tran 1n 3.4u 0 2n

* Read both outputs before the move and 0.8 us after it
* A failed meas keeps the sentinel, which stops the run.
let vo_before = 1e6
let vo_after = 1e6
let still_before = 1e6
let still_after = 1e6
let out_before = 1e6
let out_after = 1e6
let held_before = 1e6
let held_after = 1e6
meas tran vo_before find v(vo) at=2.45u
meas tran vo_after find v(vo) at=3.3u
meas tran still_before find v(vo_still) at=2.45u
meas tran still_after find v(vo_still) at=3.3u
meas tran out_before find v(out) at=2.45u
meas tran out_after find v(out) at=3.3u
meas tran held_before find v(out_still) at=2.45u
meas tran held_after find v(out_still) at=3.3u
foreach reading vo_before vo_after still_before still_after out_before out_after held_before held_after
  if abs($reading) > 10
    echo "error: no reading for $reading"
    quit 1
  end
end

* Stop unless vo moved by about a volt while the second vo stayed
let vo_move = vo_after - vo_before
let still_move = still_after - still_before
if abs(vo_move) < 0.5 or abs(still_move) > 1m
  echo "error: vo moved by $&vo_move V and the still vo by $&still_move V"
  quit 1
end

let out_move = (out_after - out_before) - (held_after - held_before)
let feedthrough = 1000*out_move/vo_move
echo "vo_move_v = $&vo_move"
echo "feedthrough_mv_per_v = $&feedthrough"
.endc
.end

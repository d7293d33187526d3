Track-and-hold port parameters
.param lp=0

* supply and bias feed
vsup vdd 0 {vdd}
ibias vdd ibias dc 5u
vlp lp 0 {lp*vdd}
xbias ibias vbn vbc lp vdd 0 bias

* tracking, as the phase generator drives it
vtrk trk 0 {vdd}
vtrkb trkb 0 0

* vo at a DC level with an AC drive, and a 1 V step down and back up for the slew run
vvo vo_level 0 dc 1.4 ac 1
vstep vo vo_level pwl(0 0 1u 0 1.001u -1 2u -1 2.001u 0)

* buffer in unity gain on the output pin's load
xth vo out out trk trkb lp vbn vbc vdd 0 th
cout out 0 2p

.control
set num_threads=1

* Read the hold switch as R in series with C at each vo level from vref - 0.2 V to vref + 1.4 V
foreach k 0 1 2 3 4 5 6 7 8
  let offset = 0.2*$k - 0.2
  echo "hold_level_v_$k = $&offset"
  let level = 1.4 + offset
  alter vvo dc = level
  ac lin 1 1meg 1meg
  let impedance = -1/i(vvo)
  let hold_r = real(impedance)
  echo "hold_r_ohm_$k = $&hold_r"
  if $k = 1
    let hold_c = -1/(2*pi*frequency*imag(impedance))
    echo "hold_c_f = $&hold_c"
  end
end

* Step vo from vref + 1 V down to vref and back, and take the steepest slope of out each way
alter vvo dc = 2.4
tran 0.2n 3u
let slope = deriv(v(out))
meas tran slew_down min slope from=1u to=1.5u
meas tran slew_up max slope from=2u to=2.5u
let buffer_slew_down_v_s = -slew_down
let buffer_slew_up_v_s = slew_up
echo "buffer_slew_down_v_s = $&buffer_slew_down_v_s"
echo "buffer_slew_up_v_s = $&buffer_slew_up_v_s"
.endc
.end

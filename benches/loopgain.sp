Tusqo amplify-phase loop gain
.param csens=1p
.param lp=0
.param pad=0.5p
.include $ROOT/benches/codes.inc
.include $ROOT/benches/codes_lp.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* excitation of the sensor
.param vexh_v=2.0
.param vexl_v={vexh_v - 1p/csens}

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
vvexl vexl_src 0 {vexl_v}
rvexl vexl_src vexl 20
cvexl vexl 0 1n

* clock held low for the amplify phase
vclk clk_src 0 0
rclk clk_src clk 100

* trim and mode pins
.include $ROOT/benches/trim_pins.inc
vnul nul 0 0
vlp lp 0 {lp*vdd}

* sensor with its pads, and the output load
cx exc sens {csens}
cpad_sens sens 0 {pad}
cpad_exc exc 0 {pad}
cout out 0 2p

* DC path across Cf for the open summing node
lfb sens vo_net 1g

* loop probe, voltage run then current run
vprobe vo_net vo_amp dc 0 ac 1
iprobe 0 vo_net dc 0 ac 0

* Start the operating point search at vref, where the loops settle, with the phases as the clock sets them
.nodeset v(sens)=1.4 v(vo_amp)=1.4 v(vo_net)=1.4 v(out)=1.4
.nodeset v(xdut.rst)=0 v(xdut.rstb)={vdd} v(xdut.exc_p)=0 v(xdut.exc_pb)={vdd} v(xdut.ref_p)=0 v(xdut.ref_pb)={vdd} v(xdut.trk)={vdd} v(xdut.trkb)=0

xdut vdd 0 clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out vo_amp vo_net out readout

* Give the bank's open reset branch a DC path, since it floats on leakage with the clock held low and stalls gmin stepping at cold
.option rshunt=1e12

.control
set num_threads=1
save v(vo_amp) v(vo_net) v(sens) i(vprobe)

* Stop where the inductor did not tie sens to vo, since the operating point then came from a transient
let dc_error = 1
op
let dc_error = abs(v(vo_amp) - v(sens))
if dc_error > 1m
  echo "error: no DC operating point, vo and sens differ by $&dc_error V"
  quit 1
end

ac dec 40 1k 1g
let tv = -v(vo_amp)/v(vo_net)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1k 1g
let tv = ac1.tv
let i_fwd = -i(vprobe)

* Combine the two injections
let loop = -(1 + i_fwd + tv*i_fwd)/(tv*(1 + i_fwd) + 2 + i_fwd)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase when loop_mag=1 fall=1
meas ac gain_low find loop_mag at=1k
let pm_deg = 180 + phase_unity
let ugf_mhz = f_unity/1e6
let gain_db = 20*log10(gain_low)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* Take the pole Q from the margin by the two-pole relation, as the trim does
let pm_rad = pm_deg*pi/180
let q = sqrt(cos(pm_rad))/sin(pm_rad)
echo "q = $&q"
echo "loop gain at 1 kHz: $&gain_db dB"
.endc
.end

Tusqo output noise estimate
.param csens=1p
.param lp=0
.include $ROOT/benches/codes.inc
.include $ROOT/benches/codes_lp.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* excitation of the sensor
.param vexh_v=2.0
.param vexl_v={vexh_v - 1p/csens}

* sensor value and temperature for the control section
vcsens csens_f 0 {csens}
btemp temp_k 0 v=temper+273.15

* supply and bias feed
vsup vdd 0 {vdd}
ibias vdd ibias dc 5u

* reference pins
vvref vref_src 0 dc 1.4 ac 1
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
cpad_sens sens 0 0.5p
cpad_exc exc 0 0.5p
cout out 0 2p

* DC path across Cf for the open summing node
lfb sens vo 1g

* Start the operating point search at vref, where the loops settle, with the phases as the clock sets them
.nodeset v(sens)=1.4 v(vo)=1.4 v(out)=1.4
.nodeset v(xdut.rst)=0 v(xdut.rstb)={vdd} v(xdut.exc_p)=0 v(xdut.exc_pb)={vdd} v(xdut.ref_p)=0 v(xdut.ref_pb)={vdd} v(xdut.trk)={vdd} v(xdut.trkb)=0

xdut vdd 0 clk ibias vref vexh vexl t0 t1 t2 nul lp sens exc out vo vo out readout

* Cf and the chip's own load on sens, measured on a second readout
.include $ROOT/benches/sens_load.inc

* Give the floating hold node a DC path, since the T/H holds during reset
.option rshunt=1e12

.control
set num_threads=1

* Stop where the inductor did not tie sens to vo, and read the bench constants
let dc_error = 1
op
let dc_error = abs(v(vo) - v(sens))
if dc_error > 1m
  echo "error: no DC operating point, vo and sens differ by $&dc_error V"
  quit 1
end
let vdd_v = v(vdd)
let csens = v(csens_f)
let hold_mv = sqrt(1.380649e-23*v(temp_k)/1p)*1e3
set vdd_v = $&vdd_v
set csens = $&csens
set hold_mv = $&hold_mv

* Measure Cf as the current into the held sens with vo driven
alter @vload_net_ac[acmag]=1
ac dec 1 1k 1meg
let omega = 2*pi*frequency[3]
let cf = imag(i(vload_sens_ac)[3])/omega
set cf = $&cf
alter @vload_net_ac[acmag]=0

* Measure the chip's load on sens with vo held, Cf taken out
alter @vload_sens_ac[acmag]=1
ac dec 1 1k 1meg
let omega = 2*pi*frequency[3]
let sens_chip = -imag(i(vload_sens_ac)[3])/omega - $cf
set sens_chip = $&sens_chip
alter @vload_sens_ac[acmag]=0

* Take the reset gain from Ctot, with the 0.5 pF sensor pad
let ctot = $csens + 0.5p + $cf + $sens_chip
let gain_reset = (ctot - $cf)/$cf
set gain_reset = $&gain_reset

* Integrate the amplify-phase noise at out
noise v(out) vvref dec 20 100k 1g
let amp_mv = onoise_total*1e3
set amp_mv = $&amp_mv

* Hold the clock high and check that reset is closed
alter vclk dc = $vdd_v
op
let rst_level = v(xdut.rst)
if rst_level < $vdd_v/2
  echo "error: reset did not close with the clock high"
  quit 1
end

* Integrate the reset-phase noise on sens
noise v(sens) vvref dec 20 100k 1g
let reset_mv = onoise_total*1e3*$gain_reset

* Add the three terms
let vout_mv = sqrt($amp_mv^2 + reset_mv^2 + $hold_mv^2)
echo "noise_amp_mv = $amp_mv"
echo "noise_reset_mv = $&reset_mv"
echo "noise_hold_mv = $hold_mv"
let sens_chip_pf = $sens_chip*1e12
let cf_pf = $cf*1e12
echo "sens_chip_pf = $&sens_chip_pf"
echo "cf_pf = $&cf_pf"
echo "vout_mv = $&vout_mv"
.endc
.end

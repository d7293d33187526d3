Readout loads on sens and vo
.param lp=0
.include $ROOT/spice/core.spice
.include $ROOT/spice/tusqo.spice

* second readout with sens and vo held, amplify phase, code 0
.include $ROOT/benches/sens_load.inc

* Give the bank's open reset branch a DC path
.option rshunt=1e12

.control
set num_threads=1

* Stop where the inductor did not tie sens to vo
let load_error = 1
op
let load_error = abs(v(load_vo_amp) - v(load_sens))
if load_error > 1m
  echo "error: no DC operating point, vo and sens differ by $&load_error V"
  quit 1
end

* Drive vo with sens held
alter @vload_net_ac[acmag]=1
ac dec 1 1k 1meg
let omega = 2*pi*frequency[3]
let cf_f = imag(i(vload_sens_ac)[3])/omega
let cl_f = imag(-i(vload_net_ac)[3] - i(vload_core)[3])/omega - cf_f
set cf_f = $&cf_f
echo "cf_f = $&cf_f"
echo "cl_f = $&cl_f"

* Drive sens with vo held
alter @vload_net_ac[acmag]=0
alter @vload_sens_ac[acmag]=1
ac dec 1 1k 1meg
let omega = 2*pi*frequency[3]
let csens_chip_f = -imag(i(vload_sens_ac)[3])/omega - $cf_f
echo "csens_chip_f = $&csens_chip_f"

* Drive exc with sens and vo held
alter @vload_sens_ac[acmag]=0
alter @vload_exc_ac[acmag]=1
ac dec 1 1k 1meg
let rexc_ohm = -1/real(i(vload_exc_ac)[3])
echo "rexc_ohm = $&rexc_ohm"
.endc
.end

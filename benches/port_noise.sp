Core input noise
.param lp=0
.param code=0
.param reset=0
.include $ROOT/spice/core.spice

* trim bits of the code
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

* supply and bias feed
vsup vdd 0 {vdd}
ibias vdd ibias dc 5u
vlp lp 0 {lp*vdd}
xbias ibias vbn vbc lp vdd 0 bias

* temperature of the run
btemp temp_c 0 v=temper

* DC loop that puts vo one step above inn, with inn grounded at AC
vloop vo loop 1
lloop loop inn 1g
vinp inp 0 dc 1.4 ac 1
cac_inn inn 0 1
cload vo 0 2p

* trim and mode pins, the reset branch in while reset is 1
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vrst rst 0 {reset*vdd}
vrstb rstb 0 {(1 - reset)*vdd}

xcore inp inn c1 vo t0 t1 t2 rst rstb lp vbn vbc vdd 0 core
.nodeset v(inn)=1.4 v(vo)=2.4

* Use the sparse solver, since KLU refuses .noise
.option rshunt=1e12 sparse

.control
set num_threads=1

* Stop where the loop did not bring inn to vref
let dc_error = 1
op
let dc_error = abs(v(inn) - 1.4)
if dc_error > 0.05
  echo "error: no DC operating point, inn is $&dc_error V from vref"
  quit 1
end

* Refer the output noise to inp
noise v(vo) vinp dec 5 100k 1g
setplot previous

* Stop where the sweep lacks the 21 points read below
let points = length(frequency)
if points <> 21
  echo "error: $&points noise points, 21 expected"
  quit 1
end

* Print each point's frequency and density
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let noise_freq = frequency[$k]
  let noise_density = inoise_spectrum[$k]
  echo "noise_freq_hz_$k = $&noise_freq"
  echo "noise_en_v_rthz_$k = $&noise_density"
end
.endc
.end

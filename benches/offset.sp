Tusqo core offset in unity gain
.param lp=0
.include $ROOT/spice/core.spice

* supply and reference
vsupply vdd 0 {vdd}
vreference ref 0 1.4
rreference ref inp 100

* bias cell from the bench current
ibias vdd ibias 5u
vlp lp 0 {lp*vdd}
xbias ibias vbn vbc lp vdd 0 bias

* code 0, reset branch open
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* unity gain, vo tied to inn
xcore inp vo c1 vo t0 t1 t2 rst rstb lp vbn vbc vdd 0 core
cload vo 0 2.2p

* Give the bank's open reset branch a DC path, since it floats on leakage with rst low and stalls gmin stepping at cold
.option rshunt=1e12

.control
set num_threads=1
* Stop where vo or ref is missing, since the figure would then be left unset
let vos_mv = 1e6
op
let vos_mv = 1000*(v(vo) - v(ref))
if abs(vos_mv) > 1e5
  echo "error: no output or reference voltage to compare"
  quit 1
end
echo "vos_mv = $&vos_mv"
.endc
.end

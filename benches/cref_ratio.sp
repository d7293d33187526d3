Tusqo reference to feedback capacitor ratio

* supply and the levels that the drivers pass, through their source impedance
vsupply vdd 0 {vdd}
vexh_source vexh_pin 0 2.0
rexh vexh_pin vexh 50
vexl_source vexl_pin 0 1.0
rexl vexl_pin vexl 50

* sens held at vref by an ideal integrator, whose output gives the charge
* The integrator reads node voltages, which hold charge exactly, where the
* integral of the current through a source moved by 0.3 % with the solver
* options. Its 10 Gohm gives the DC point and leaks under 0.01 % of a step.
vref ref 0 1.4
eintegrator out 0 ref sens 1e5
cintegrator sens out 1p
rintegrator sens out 10g

* vo stepped by 1 V at 400 ns, as the OTA output would drive it
vvo vo_pin 0 pwl(0 1.4 400n 1.4 402n 2.4)
rvo vo_pin vo 10

* reset open for the whole run
vrst rst_pin 0 0
rrst rst_pin rst 500
vrstb rstb_pin 0 {vdd}
rrstb rstb_pin rstb 500

* plate from vexl to vexh at 100 ns, exc from vexh to vexl at 700 ns, 2 ns edges as from the phase generator
vref_p ref_p_pin 0 pwl(0 0 100n 0 102n {vdd})
rref_p ref_p_pin ref_p 500
vref_pb ref_pb_pin 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rref_pb ref_pb_pin ref_pb 500
vexc_p exc_p_pin 0 pwl(0 {vdd} 700n {vdd} 702n 0)
rexc_p exc_p_pin exc_p 500
vexc_pb exc_pb_pin 0 pwl(0 0 700n 0 702n {vdd})
rexc_pb exc_pb_pin exc_pb 500

* sensor plate pad on exc
cpad exc 0 0.5p

xdut sens vo exc vexh vexl rst rstb exc_p exc_pb ref_p ref_pb vdd 0 scnet

.control
set num_threads=1
save v(sens) v(out) v(vexh) v(vexl) v(vo)
tran 0.1n 950n

* Read the integrator before and after each step, settled
* A level that cannot be read keeps 0, so the check of the steps stops the run.
let vexh_v = 0
let vexl_v = 0
let vo_low = 0
let vo_high = 0
meas tran held0 find v(out) at=90n
meas tran sens0 find v(sens) at=90n
meas tran held1 find v(out) at=340n
meas tran sens1 find v(sens) at=340n
meas tran held2 find v(out) at=640n
meas tran sens2 find v(sens) at=640n
meas tran held3 find v(out) at=940n
meas tran sens3 find v(sens) at=940n
meas tran vexh_v find v(vexh) at=340n
meas tran vexl_v find v(vexl) at=340n
meas tran vo_low find v(vo) at=390n
meas tran vo_high find v(vo) at=640n
let q_ref = 1p*((sens1 - held1) - (sens0 - held0))
let q_f = 1p*((sens2 - held2) - (sens1 - held1))
let q_exc = 1p*((sens3 - held3) - (sens2 - held2))
let step_ref = vexh_v - vexl_v
let step_f = vo_high - vo_low

* Stop where a step put no plausible charge on sens
if q_ref < 0.5p | q_ref > 1.5p | q_f < 0.5p | q_f > 1.5p | step_ref < 0.9 | step_f < 0.9
  echo "error: implausible steps, $&q_ref C for Cref and $&q_f C for Cf"
  quit 1
end

* Print the ratio and each capacitance over its own step
* exc_sens_ff reads the exc plate's coupling onto sens, over a floor of about 0.06 fF from the integrator's leak.
let ratio = (q_ref/step_ref)/(q_f/step_f)
let cref_ff = q_ref/step_ref*1e15
let cf_ff = q_f/step_f*1e15
let exc_sens_ff = -q_exc/step_ref*1e15
echo "ratio = $&ratio"
echo "cref_ff = $&cref_ff"
echo "cf_ff = $&cf_ff"
echo "exc_sens_ff = $&exc_sens_ff"
.endc
.end

Tusqo core open-loop DC gain
.param lp=0
.include $ROOT/spice/core.spice
.include $ROOT/build/netlist/bias.spice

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

* core held at vo = vref by a 1 GH servo
xlow inp inn_lo c1_lo vo_lo t0 t1 t2 rst rstb lp vbn vbc vdd 0 core
cload_lo vo_lo 0 2.2p
lservo_lo vo_lo inn_lo 1g
cinject_lo inn_lo drive 1

* core held at vo = vref + 1 V by the servo and a 1 V level shift
xhigh inp inn_hi c1_hi vo_hi t0 t1 t2 rst rstb lp vbn vbc vdd 0 core
cload_hi vo_hi 0 2.2p
lservo_hi vo_hi servo_hi 1g
vshift servo_hi inn_hi dc 1
cinject_hi inn_hi drive 1

vdrive drive 0 dc 0 ac 1

* Give the bank's open reset branch a DC path, since it floats on leakage with rst low and stalls gmin stepping at cold
.option rshunt=1e12

.control
set num_threads=1

* Stop where a servo did not hold its input at inp, as when ngspice takes a transient operating point
let servo_error = 1
op
let servo_error = max(abs(v(inn_lo) - v(inp)), abs(v(inn_hi) - v(inp)))
if servo_error > 10m
  echo "error: no DC operating point, a servoed input is $&servo_error V from inp"
  quit 1
end

ac lin 1 1 1
let gain_lo_db = db(v(vo_lo)/v(inn_lo))
let gain_hi_db = db(v(vo_hi)/v(inn_hi))
let gain_db = (gain_lo_db + gain_hi_db - abs(gain_lo_db - gain_hi_db))/2
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
echo "gain_db = $&gain_db"
.endc
.end

Core port parameters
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

* DC loop that puts vo one step above inn
vloop vo loop 1
lloop loop inn 1g
vinp inp 0 1.4

* AC holds and drives of inn, c1 and vo
* Keep the order of the elements in this deck. The 1 F holds leave few digits in the port
* currents, so reordering alone moved c1_f by 0.3 % and c2_f by 0.2 % at tt.
vac_inn ac_inn 0 dc 0 ac 0
cac_inn ac_inn inn 1
vac_c1 ac_c1 0 dc 0 ac 0
cac_c1 ac_c1 c1 1
vac_vo ac_vo 0 dc 0 ac 0
cac_vo ac_vo vo 1

* DC holds of c1 and vo, open until the operating point is known
vhold_c1 hold_c1 0 0
rhold_c1 hold_c1 c1 1e12
vhold_vo hold_vo 0 0
rhold_vo hold_vo vo 1e12

* trim and mode pins, the reset branch in while reset is 1
vt0 t0 0 {bit0*vdd}
vt1 t1 0 {bit1*vdd}
vt2 t2 0 {bit2*vdd}
vrst rst 0 {reset*vdd}
vrstb rstb 0 {(1 - reset)*vdd}

xcore inp inn c1 vo t0 t1 t2 rst rstb lp vbn vbc vdd 0 core
.nodeset v(inn)=1.4 v(vo)=2.4

* Give the open reset branch a DC path
.option rshunt=1e12

* Hand the phase to the control section, and sweep the pair and the stage in the code 0 run alone
.csparam reset_on={reset}
.csparam tables_on={1 - min(code, 1)}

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
let vdd_v = v(vdd)
let temp_c = v(temp_c)
echo "vdd_v = $&vdd_v"
echo "temp_c = $&temp_c"

* Name Cc by the phase, since the reset branch adds its capacitor to the bank
if reset_on > 0.5
  set cc_name = cc_reset_f
else
  set cc_name = cc_f
end

* Drive inn with c1 and vo held
alter @vac_inn[acmag]=1
ac dec 1 1k 10meg

* Stop where the sweep lacks the points read below
let points = length(frequency)
if points <> 5
  echo "error: $&points AC points, 5 expected"
  quit 1
end

* Read gmd, its phase at 1 MHz and Cin
let omega = 2*pi*frequency[3]
let gmd_s = real(i(vac_c1)[0])
let gmd_phase_deg = 180/pi*ph(i(vac_c1)[3])
let cin_f = -imag(i(vac_inn)[3])/omega
echo "gmd_s = $&gmd_s"
echo "gmd_phase_deg = $&gmd_phase_deg"
echo "cin_f = $&cin_f"

* Drive c1 with inn and vo held
alter @vac_inn[acmag]=0
alter @vac_c1[acmag]=1
ac dec 1 1k 10meg
let omega = 2*pi*frequency[3]
let gmo_s = -real(i(vac_vo)[0])
let g1_s = -real(i(vac_c1)[0])
let cc = imag(i(vac_vo)[3])/omega
let c1_f = -imag(i(vac_c1)[3])/omega - cc
set cc = $&cc
echo "gmo_s = $&gmo_s"
echo "g1_s = $&g1_s"
echo "$cc_name = $&cc"
echo "c1_f = $&c1_f"

* Take the bank's series resistance from the rise of Re Y11
let omega_high = 2*pi*frequency[4]
let bank_r_ohm = (real(i(vac_c1)[0]) - real(i(vac_c1)[4]))/(omega_high*omega_high*cc*cc)
echo "bank_r_ohm = $&bank_r_ohm"

* Drive vo with inn and c1 held
alter @vac_c1[acmag]=0
alter @vac_vo[acmag]=1
ac dec 1 1k 10meg
let omega = 2*pi*frequency[3]
let g2_s = -real(i(vac_vo)[0])
let c2_f = -imag(i(vac_vo)[3])/omega - $cc
echo "g2_s = $&g2_s"
echo "c2_f = $&c2_f"

* Hold c1 and vo where they sit
op
let c1_op = v(c1)
let vo_op = v(vo)
set c1_rest = $&c1_op
alter vhold_c1 dc = c1_op
alter vhold_vo dc = vo_op
alter rhold_c1 = 1
alter rhold_vo = 1

* Step inn up and down through the loop source
alter vloop dc = 0.5
op
let islew_up_a = i(vhold_c1)
echo "islew_up_a = $&islew_up_a"
alter vloop dc = 1.5
op
let islew_down_a = -i(vhold_c1)
echo "islew_down_a = $&islew_down_a"

if tables_on > 0.5

  * Step inn from 0.4 V below vref to 0.4 V above it and read the pair's current into c1
  * Each point is its own operating point, since a DC sweep with lp high once jumped to a solution with the holds open.
  alter vloop dc = 1
  op
  let pair_rest = i(vhold_c1)
  set pair_rest = $&pair_rest
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let loop_level = 1.4 - 0.025*$k
    alter vloop dc = loop_level
    op
    let pair_v = v(inn) - v(inp)
    let pair_i = i(vhold_c1) - $pair_rest
    echo "pair_v_$k = $&pair_v"
    echo "pair_i_a_$k = $&pair_i"
  end

  * Step c1 from 0.4 V below its operating point to 0.3 V above it and read the stage's current into vo
  alter vloop dc = 1
  alter vhold_c1 dc = $c1_rest
  op
  let stage_rest = i(vhold_vo)
  set stage_rest = $&stage_rest
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
    let c1_level = $c1_rest + 0.025*$k - 0.4
    alter vhold_c1 dc = c1_level
    op
    let stage_v = v(c1) - $c1_rest
    let stage_i = i(vhold_vo) - $stage_rest
    echo "stage_v_$k = $&stage_v"
    echo "stage_i_a_$k = $&stage_i"
  end
end
.endc
.end

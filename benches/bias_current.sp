Tusqo bias current in copies of the core's tail and sink
.param lp=0

* supply, and the 5 uA pin current from a reference with 100 Mohm output resistance and its pad
vsupply vdd 0 {vdd}
ibias_source vdd ibias 5u
vlp lp 0 {lp*vdd}
rsource vdd ibias 100meg
cpad ibias 0 0.5p

xdut ibias vbn vbc lp vdd 0 bias

* copy of the OTA tail M7, four vbn units, its drain at the tail node's 0.43 V
vtail tail 0 0.43
xtail tail vbn 0 0 sg13_hv_nmos w=8u l=2u ng=4 m=1

* copy of the OTA sink M6 and its cascode M6C, six units each, the output at vref
vout out 0 1.4
xcascode out vbc sink 0 sg13_hv_nmos w=12u l=1u ng=6 m=1
xsink sink vbn 0 0 sg13_hv_nmos w=12u l=2u ng=6 m=1

.control
set num_threads=1
op

* Stop where the operating point left the bias lines outside their working range
* A line that cannot be read keeps 0, so the check stops the run.
let vbn_v = 0
let vbc_v = 0
let vbn_v = v(vbn)
let vbc_v = v(vbc)
if vbn_v < 0.5 | vbn_v > 1.1 | vbc_v < 0.9 | vbc_v > 1.6
  echo "error: no working operating point, vbn = $&vbn_v V and vbc = $&vbc_v V"
  quit 1
end

* Print the currents that the lines set
let tail_ua = -i(vtail)*1e6
let sink_ua = -i(vout)*1e6
let sink_v = v(sink)
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "sink_v = $&sink_v"
.endc
.end

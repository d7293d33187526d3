* Break-before-make gaps of the phases
* Sourced from a .control section after the transient. The caller sets the vectors
* ph_clk, ph_rst, ph_rstb, ph_exc_p, ph_exc_pb, ph_ref_p, ph_ref_pb, ph_trk and ph_trkb,
* the threshold half, and t_fall and t_rise, a little before a falling and a rising clock edge.
.control

* find the edges after the falling clock
meas tran clk_f when ph_clk=$&half fall=1 td=$&t_fall
meas tran rst_f when ph_rst=$&half fall=1 td=$&t_fall
meas tran rstb_r when ph_rstb=$&half rise=1 td=$&t_fall
meas tran exc_f when ph_exc_p=$&half fall=1 td=$&t_fall
meas tran excb_r when ph_exc_pb=$&half rise=1 td=$&t_fall
meas tran trk_r when ph_trk=$&half rise=1 td=$&t_fall
meas tran trkb_f when ph_trkb=$&half fall=1 td=$&t_fall
meas tran ref_r when ph_ref_p=$&half rise=1 td=$&t_fall
meas tran refb_f when ph_ref_pb=$&half fall=1 td=$&t_fall

* find the edges after the rising clock
meas tran trk_f when ph_trk=$&half fall=1 td=$&t_rise
meas tran trkb_r when ph_trkb=$&half rise=1 td=$&t_rise
meas tran exc_r when ph_exc_p=$&half rise=1 td=$&t_rise
meas tran excb_f when ph_exc_pb=$&half fall=1 td=$&t_rise
meas tran ref_f when ph_ref_p=$&half fall=1 td=$&t_rise
meas tran refb_r when ph_ref_pb=$&half rise=1 td=$&t_rise
meas tran rst_r when ph_rst=$&half rise=1 td=$&t_rise
meas tran rstb_f when ph_rstb=$&half fall=1 td=$&t_rise

* take each switch as open at the later and closed at the earlier of its two gate lines
let rst_open = max(rst_f, rstb_r)
let exc_close_f = min(exc_f, excb_r)
let trk_close = min(trk_r, trkb_f)
let ref_close_f = min(ref_r, refb_f)
let trk_open = max(trk_f, trkb_r)
let exc_close_r = min(exc_r, excb_f)
let exc_open_r = max(exc_r, excb_f)
let ref_close_r = min(ref_f, refb_r)
let ref_open_r = max(ref_f, refb_r)
let rst_close = min(rst_r, rstb_f)

let gap_rst_exc = (exc_close_f - rst_open)*1e9
let gap_rst_trk = (trk_close - rst_open)*1e9
let gap_rst_ref = (ref_close_f - rst_open)*1e9
let gap_trk_exc = (exc_close_r - trk_open)*1e9
let gap_trk_ref = (ref_close_r - trk_open)*1e9
let gap_exc_rst = (rst_close - exc_open_r)*1e9
let gap_ref_rst = (rst_close - ref_open_r)*1e9
let gap_min = min(gap_rst_exc, gap_rst_trk)
let gap_min = min(gap_min, gap_rst_ref)
let gap_min = min(gap_min, gap_trk_exc)
let gap_min = min(gap_min, gap_trk_ref)
let gap_min = min(gap_min, gap_exc_rst)
let gap_min = min(gap_min, gap_ref_rst)
let exc_delay = (exc_f - clk_f)*1e9

echo "gap_rst_exc_ns = $&gap_rst_exc"
echo "gap_rst_trk_ns = $&gap_rst_trk"
echo "gap_rst_ref_ns = $&gap_rst_ref"
echo "gap_trk_exc_ns = $&gap_trk_exc"
echo "gap_trk_ref_ns = $&gap_trk_ref"
echo "gap_exc_rst_ns = $&gap_exc_rst"
echo "gap_ref_rst_ns = $&gap_ref_rst"
echo "gap_min_ns = $&gap_min"
echo "exc_delay_ns = $&exc_delay"
.endc

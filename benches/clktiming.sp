* Phase generator timing
.param nul=1

* supply and clock through its source impedance
VDD vdd 0 {vdd}
VCLK clksrc 0 PULSE(0 {vdd} 0.5u 2n 2n 2.498u 5u)
RCLK clksrc clk 200
XCCLK clk 0 cparasitic C=100f
VNUL nul 0 {nul*vdd}

X1 clk nul rst rstb exc_p exc_pb ref_p ref_pb trk trkb vdd 0 clkgen

* next-stage loads
XLR1 rst 0 cparasitic C=150f
XLR2 rstb 0 cparasitic C=150f
XLE1 exc_p 0 cparasitic C=300f
XLE2 exc_pb 0 cparasitic C=300f
XLF1 ref_p 0 cparasitic C=150f
XLF2 ref_pb 0 cparasitic C=150f
XLT1 trk 0 cparasitic C=50f
XLT2 trkb 0 cparasitic C=50f

.tran 0.2n 8.1u
.save v(vdd) v(clk) v(rst) v(rstb) v(exc_p) v(exc_pb) v(ref_p) v(ref_pb) v(trk) v(trkb) i(VDD)

.control
set num_threads=1
run

let half = v(vdd)[0]/2

* find the edges after the falling clock at 8 us
meas tran clk_f when v(clk)=$&half fall=1 td=7.9u
meas tran rst_f when v(rst)=$&half fall=1 td=7.9u
meas tran rstb_r when v(rstb)=$&half rise=1 td=7.9u
meas tran exc_f when v(exc_p)=$&half fall=1 td=7.9u
meas tran excb_r when v(exc_pb)=$&half rise=1 td=7.9u
meas tran trk_r when v(trk)=$&half rise=1 td=7.9u
meas tran trkb_f when v(trkb)=$&half fall=1 td=7.9u
meas tran ref_r when v(ref_p)=$&half rise=1 td=7.9u
meas tran refb_f when v(ref_pb)=$&half fall=1 td=7.9u

* find the edges after the rising clock at 5.5 us
meas tran trk_f when v(trk)=$&half fall=1 td=5.4u
meas tran trkb_r when v(trkb)=$&half rise=1 td=5.4u
meas tran exc_r when v(exc_p)=$&half rise=1 td=5.4u
meas tran excb_f when v(exc_pb)=$&half fall=1 td=5.4u
meas tran ref_f when v(ref_p)=$&half fall=1 td=5.4u
meas tran refb_r when v(ref_pb)=$&half rise=1 td=5.4u
meas tran rst_r when v(rst)=$&half rise=1 td=5.4u
meas tran rstb_f when v(rstb)=$&half fall=1 td=5.4u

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

* average the supply current over the last full period
meas tran idd avg i(VDD) from=3.05u to=8.05u
let idd_ua = -idd*1e6

echo "gap_rst_exc_ns = $&gap_rst_exc"
echo "gap_rst_trk_ns = $&gap_rst_trk"
echo "gap_rst_ref_ns = $&gap_rst_ref"
echo "gap_trk_exc_ns = $&gap_trk_exc"
echo "gap_trk_ref_ns = $&gap_trk_ref"
echo "gap_exc_rst_ns = $&gap_exc_rst"
echo "gap_ref_rst_ns = $&gap_ref_rst"
echo "gap_min_ns = $&gap_min"
echo "exc_delay_ns = $&exc_delay"
echo "idd_ua = $&idd_ua"
.endc
.end

bias_wake_tb: output currents, ready timing, levels and power-down leakage

* ==============================================================================
* bias_wake_tb.sp    Bias wake-up, output currents and power-down leakage
* ==============================================================================

vsup  vdd  0  {vdd}
vgnd  vss  0  0
ven   en   0  pulse(0 {vdd} 20u 1n 1n 1 2)

* reference with compliance, on while enabled
bref  vdd  iref  i = 10u*v(en)/{vdd}*min(1, max(0, (v(vdd) - v(iref))/0.1))

* enable load of ten blocks
cenb  enb  0  0.5p

* PMOS diode loads as in the OTAs, sensed at the pin
* The load source current is not used because the PMOS model shows a slowly
* decaying source-to-body current after the step.
.subckt load pin vdd
vsense  sense  pin  0
XMLD    sense  sense  vdd  vdd  sky130_fd_pr__pfet_01v8  L=1  W=5  nf=2  ad=0.725  as=1.45  pd=5.58  ps=11.16
.ends load
XL1   ib_ota1  vdd  load
XL2   ib_ota2  vdd  load
XL3   ib_ota3  vdd  load
XL4   ib_ota4  vdd  load
XL5   ib_ota5  vdd  load
XL6   ib_cm1   vdd  load
XL7   ib_cm2   vdd  load
XL8   ib_cm3   vdd  load
XL9   ib_cm4   vdd  load
XL10  ib_cm5   vdd  load

XDUT  iref  en  enb  rdy  rst  ib_ota1  ib_ota2  ib_ota3  ib_ota4  ib_ota5
+     ib_cm1  ib_cm2  ib_cm3  ib_cm4  ib_cm5  vdd  vss  bias

.control
set num_threads=1
tran 5n 40u 0 5n
let vsupply = v(vdd)
meas tran vsupply_final find vsupply at=39u
let half = vsupply_final/2

* output currents, enabled
meas tran cur_ota1 avg i(v.xl1.vsense)  from=35u to=40u
meas tran cur_ota2 avg i(v.xl2.vsense)  from=35u to=40u
meas tran cur_ota3 avg i(v.xl3.vsense)  from=35u to=40u
meas tran cur_ota4 avg i(v.xl4.vsense)  from=35u to=40u
meas tran cur_ota5 avg i(v.xl5.vsense)  from=35u to=40u
meas tran cur_cm1  avg i(v.xl6.vsense)  from=35u to=40u
meas tran cur_cm2  avg i(v.xl7.vsense)  from=35u to=40u
meas tran cur_cm3  avg i(v.xl8.vsense)  from=35u to=40u
meas tran cur_cm4  avg i(v.xl9.vsense)  from=35u to=40u
meas tran cur_cm5  avg i(v.xl10.vsense) from=35u to=40u
meas tran vpin_ota1 avg v(ib_ota1)     from=35u to=40u
let ua_ota1 = cur_ota1*1e6
echo "ib_ota1_ua = $&ua_ota1"
let ua_ota2 = cur_ota2*1e6
echo "ib_ota2_ua = $&ua_ota2"
let ua_ota3 = cur_ota3*1e6
echo "ib_ota3_ua = $&ua_ota3"
let ua_ota4 = cur_ota4*1e6
echo "ib_ota4_ua = $&ua_ota4"
let ua_ota5 = cur_ota5*1e6
echo "ib_ota5_ua = $&ua_ota5"
let ua_cm1 = cur_cm1*1e6
echo "ib_cm1_ua = $&ua_cm1"
let ua_cm2 = cur_cm2*1e6
echo "ib_cm2_ua = $&ua_cm2"
let ua_cm3 = cur_cm3*1e6
echo "ib_cm3_ua = $&ua_cm3"
let ua_cm4 = cur_cm4*1e6
echo "ib_cm4_ua = $&ua_cm4"
let ua_cm5 = cur_cm5*1e6
echo "ib_cm5_ua = $&ua_cm5"
echo "vpin_ota1 = $&vpin_ota1"

* supply, enabled
meas tran i_active avg i(vsup) from=35u to=40u
let i_active_ua = -i_active*1e6
echo "supply_active_ua = $&i_active_ua"

* ready timing
let thr90 = 0.9*cur_ota1
meas tran t_ota1_90 when i(v.xl1.vsense)=thr90 rise=1 from=20u
meas tran t_rdy when v(rdy)=half rise=1 from=20u
meas tran t_rst when v(rst)=half fall=1 from=20u
let t_ota1_90_us = (t_ota1_90 - 20u)*1e6
let t_rdy_us = (t_rdy - 20u)*1e6
let t_rst_us = (t_rst - 20u)*1e6
echo "t_ota1_90_us = $&t_ota1_90_us"
echo "t_rdy_us = $&t_rdy_us"
echo "t_rst_us = $&t_rst_us"
meas tran i_ota1_at_rdy find i(v.xl1.vsense) at=t_rdy
let ratio_at_rdy = i_ota1_at_rdy/cur_ota1
echo "ota1_fraction_at_rdy = $&ratio_at_rdy"
meas tran rdy_early max v(rdy) from=0 to=20u
echo "rdy_max_before_en = $&rdy_early"

* levels
meas tran enb_off  find v(enb) at=19u
meas tran enb_on   find v(enb) at=39u
meas tran rst_off  find v(rst) at=19u
meas tran rst_on   find v(rst) at=39u
meas tran rdy_off  find v(rdy) at=19u
meas tran rdy_on   find v(rdy) at=39u
meas tran t_enb when v(enb)=half fall=1 from=20u
let t_enb_ns = (t_enb - 20u)*1e9
echo "enb_off = $&enb_off"
echo "enb_on = $&enb_on"
echo "rst_off = $&rst_off"
echo "rst_on = $&rst_on"
echo "rdy_off = $&rdy_off"
echo "rdy_on = $&rdy_on"
echo "t_enb_ns = $&t_enb_ns"

* power-down leakage from vdd and iref together
meas tran i_pd avg i(vsup) from=10u to=20u
let i_pd_na = -i_pd*1e9
echo "powerdown_na = $&i_pd_na"
.endc
.end

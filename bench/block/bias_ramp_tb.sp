bias_ramp_tb: start-up from a supply ramp with EN high

* ==============================================================================
* bias_ramp_tb.sp    Bias start-up from a supply ramp, EN high
* ==============================================================================

vsup  vdd  0  pwl(0 0 10u {vdd})
vgnd  vss  0  0

* EN follows the supply through the driver's resistance
ben   ens  0  V = v(vdd)
ren   ens  en  100

* reference with compliance
bref  vdd  iref  i = 10u*min(1, max(0, (v(vdd) - v(iref))/0.1))

cenb  enb  0  0.5p

* PMOS diode loads as in the OTAs, sensed at the pin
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
save i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense) i(v.xl5.vsense)
+ i(v.xl6.vsense) i(v.xl7.vsense) i(v.xl8.vsense) i(v.xl9.vsense) i(v.xl10.vsense)
+ v(vdd) v(rdy) v(rst)
tran 5n 30u 0 5n uic
meas tran vsupply_final find v(vdd) at=29u
let half = vsupply_final/2

* every output at the end of the run
meas tran cur1 avg i(v.xl1.vsense) from=27u to=30u
meas tran cur2 avg i(v.xl2.vsense) from=27u to=30u
meas tran cur3 avg i(v.xl3.vsense) from=27u to=30u
meas tran cur4 avg i(v.xl4.vsense) from=27u to=30u
meas tran cur5 avg i(v.xl5.vsense) from=27u to=30u
meas tran cur6 avg i(v.xl6.vsense) from=27u to=30u
meas tran cur7 avg i(v.xl7.vsense) from=27u to=30u
meas tran cur8 avg i(v.xl8.vsense) from=27u to=30u
meas tran cur9 avg i(v.xl9.vsense) from=27u to=30u
meas tran cur10 avg i(v.xl10.vsense) from=27u to=30u
let least = min(min(min(cur1, cur2), min(cur3, cur4)), min(min(cur5, cur6), min(cur7, cur8)))
let least = min(least, min(cur9, cur10))
let most = max(max(max(cur1, cur2), max(cur3, cur4)), max(max(cur5, cur6), max(cur7, cur8)))
let most = max(most, max(cur9, cur10))
let least_ua = least*1e6
let most_ua = most*1e6
echo "ib_least_ua = $&least_ua"
echo "ib_most_ua = $&most_ua"

* ready after the ramp
meas tran t_rdy when v(rdy)=half rise=1
meas tran i_ota1_at_rdy find i(v.xl1.vsense) at=t_rdy
let t_rdy_us = t_rdy*1e6
let ratio_at_rdy = i_ota1_at_rdy/cur1
echo "t_rdy_us = $&t_rdy_us"
echo "ota1_fraction_at_rdy = $&ratio_at_rdy"
meas tran rst_end find v(rst) at=29u
echo "rst_end = $&rst_end"

* no ready level from 0.7 V of supply until ib_ota1 has 90% of its current
let ota1_90 = 0.9*cur1
meas tran t_90 when i(v.xl1.vsense)=ota1_90 rise=1
meas tran t_0p7 when v(vdd)=0.7 rise=1
meas tran rdy_early max v(rdy) from=t_0p7 to=t_90
echo "rdy_max_before_ota1_90 = $&rdy_early"
.endc
.end

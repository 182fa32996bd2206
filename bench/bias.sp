* bias: ready time after enable, with the OTA1 bias current at ready
* ==============================================================================
* bias.sp            Ready level of the bias block after enable
* ==============================================================================

vsup  vdd  0  {vdd}
vgnd  vss  0  0

* enable after 10 us of power-down, 1 ns edge
ven   en   0  pwl(0 0 10u 0 10.001u {vdd})

* reference with compliance, switched with EN
bref  vdd  iref  i = 10u*v(en)/{vdd}*min(1, max(0, (v(vdd) - v(iref))/0.1))

* enable load of ten blocks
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
save i(v.xl1.vsense) v(rdy) v(vdd)
tran 5n 25u 0 5n
meas tran vsupply find v(vdd) at=24u
let half = vsupply/2

* A part whose ready level never rises finds no crossing, and the run fails.
meas tran ota1_final avg i(v.xl1.vsense) from=22u to=25u
meas tran t_ready when v(rdy)=half rise=1 from=10u
meas tran ota1_at_ready find i(v.xl1.vsense) at=t_ready
let ready_us = (t_ready - 10u)*1e6
let ota1_fraction_at_ready = ota1_at_ready/ota1_final
echo "ready_us = $&ready_us"
echo "ota1_fraction_at_ready = $&ota1_fraction_at_ready"
.endc
.end

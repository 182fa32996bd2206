bias_compliance_tb: output current against pin voltage, enabled

* ==============================================================================
* bias_compliance_tb.sp   Bias output compliance and output resistance
* ==============================================================================

vsup  vdd  0  {vdd}
vgnd  vss  0  0
ven   en   0  {vdd}
vpin  ib_ota1  0  {vdd/2}

bref  vdd  iref  i = 10u*min(1, max(0, (v(vdd) - v(iref))/0.1))
cenb  enb  0  0.5p

* PMOS diode loads as in the OTAs on the other outputs
.subckt load pin vdd
XMLD  pin  pin  vdd  vdd  sky130_fd_pr__pfet_01v8  L=1  W=5  nf=2  ad=0.725  as=1.45  pd=5.58  ps=11.16
.ends load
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
op
let vload = v(ib_ota2)
let vtop = v(vdd) - 0.5
let vend = v(vdd) - 0.45
echo "pin_with_ota_diode = $&vload"
set vd = "$&vload"
set vt = "$&vtop"
set ve = "$&vend"

* sweep of the pin, currents against the one at the OTA diode
dc vpin 0 $ve 0.005
let iout = -i(vpin)
meas dc i_ref find iout at=$vd
meas dc i_0p2 find iout at=0.2
meas dc i_0p25 find iout at=0.25
meas dc i_0p3 find iout at=0.3
let frac_0p2 = i_0p2/i_ref
let frac_0p25 = i_0p25/i_ref
let frac_0p3 = i_0p3/i_ref
echo "fraction_at_0p2 = $&frac_0p2"
echo "fraction_at_0p25 = $&frac_0p25"
echo "fraction_at_0p3 = $&frac_0p3"
meas dc i_top find iout at=$vt
let frac_top = i_top/i_ref
echo "fraction_at_vdd_minus_0p5 = $&frac_top"

* worst over the working range
meas dc i_least min iout from=0.3 to=$vt
meas dc i_most max iout from=0.3 to=$vt
let frac_least = i_least/i_ref
let frac_most = i_most/i_ref
echo "fraction_least_0p3_to_top = $&frac_least"
echo "fraction_most_0p3_to_top = $&frac_most"

let target = 0.98*i_ref
meas dc v_98 when iout=target cross=1
echo "compliance_98pct = $&v_98"
let target = 0.95*i_ref
meas dc v_95 when iout=target cross=1
echo "compliance_95pct = $&v_95"

* output resistance over the working range
let vspan = $vt - 0.3
let rout = vspan/(i_top - i_0p3)
let rout_meg = rout/1e6
echo "rout_megohm = $&rout_meg"
let iref_ua = i_ref*1e6
echo "iout_ua_at_ota_diode = $&iref_ua"
.endc
.end

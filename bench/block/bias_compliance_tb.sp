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

* PMOS diode loads on the other outputs
.subckt load pin vdd
XMLD  pin  pin  vdd  vdd  sky130_fd_pr__pfet_01v8  L=1  W=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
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
XLD   diode    vdd  load
idio  diode    0    5u

XDUT  iref  en  enb  rdy  rst  ib_ota1  ib_ota2  ib_ota3  ib_ota4  ib_ota5
+     ib_cm1  ib_cm2  ib_cm3  ib_cm4  ib_cm5  vdd  vss  bias

.control
set num_threads=1
op
let vload = v(diode)
echo "pin_with_4_1_diode = $&vload"
let vtop = v(vdd) - 0.3
let vend = v(vdd) - 0.25
set vt = "$&vtop"
set ve = "$&vend"
dc vpin 0 $ve 0.005
let iout = -i(vpin)
meas dc i_ref find iout at=$vt
foreach vp 0.15 0.2 0.25 0.3 0.35 0.5
  meas dc i_at find iout at=$vp
  let frac = i_at/i_ref
  echo "fraction_at_$vp = $&frac"
end
let target = 0.98*i_ref
meas dc v_98 when iout=target cross=1
echo "compliance_98pct = $&v_98"
let target = 0.95*i_ref
meas dc v_95 when iout=target cross=1
echo "compliance_95pct = $&v_95"
let vlow = $vt - 0.6
set vl = "$&vlow"
meas dc i_low find iout at=$vl
let rout = 0.6/(i_ref - i_low)
let rout_meg = rout/1e6
echo "rout_megohm = $&rout_meg"
let iref_ua = i_ref*1e6
echo "iout_ua_at_vdd_minus_0p3 = $&iref_ua"
.endc
.end

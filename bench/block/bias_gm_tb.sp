bias_gm_tb: gm of an OTA1 input pair times the res_high_po value

* ==============================================================================
* bias_gm_tb.sp      Input-pair gm against the filter resistance
* ==============================================================================

vsup  vdd  0  {vdd}
vgnd  vss  0  0
ven   en   0  {vdd}
bref  vdd  iref  i = 10u*min(1, max(0, (v(vdd) - v(iref))/0.1))
cenb  enb  0  0.5p

* PMOS diode loads as in the OTAs
.subckt load pin vdd
XMLD  pin  pin  vdd  vdd  sky130_fd_pr__pfet_01v8  L=1  W=5  nf=2  ad=0.725  as=1.45  pd=5.58  ps=11.16
.ends load
XL3   ib_ota3  vdd  load
XL4   ib_ota4  vdd  load
XL5   ib_ota5  vdd  load
XL6   ib_cm1   vdd  load
XL7   ib_cm2   vdd  load
XL8   ib_cm3   vdd  load
XL9   ib_cm4   vdd  load
XL10  ib_cm5   vdd  load

* OTA1 input stage, scaled down at the same densities: bias diode, 2.5 uA
* mirror, tail reference at 0.25 uA/sq, tail and pair at 0.25 uA/sq
.subckt front pin tail dp dn inp inn vdd vss lpair=1
vpin   pin    bias   0
XMB1   bias   bias   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=5        nf=2  ad=0.725  as=1.45  pd=5.58   ps=11.16
XMB2   nbs    bias   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5      nf=1  ad=0.725  as=0.725 pd=5.58   ps=5.58
vtr    nbs    nb     0
XMB4   nb     nb     vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=10       nf=2  ad=1.45   as=2.9   pd=10.58  ps=21.16
XM0    tail   nb     vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=20       nf=4  ad=2.9    as=4.35  pd=21.16  ps=31.74
XM1    dp     inp    tail  vss  sky130_fd_pr__nfet_01v8 L={lpair} W={10*lpair} nf=2  ad={1.45*lpair} as={2.9*lpair} pd={2*(5*lpair+0.29)} ps={4*(5*lpair+0.29)}
XM2    dn     inn    tail  vss  sky130_fd_pr__nfet_01v8 L={lpair} W={10*lpair} nf=2  ad={1.45*lpair} as={2.9*lpair} pd={2*(5*lpair+0.29)} ps={4*(5*lpair+0.29)}
.ends front

* pair at L 2 (next OTA1 pair) on ib_ota1, at L 1 (present pair) on ib_ota2
XF2   ib_ota1  tail2  dp2  dn2  inp  inn  vdd  vss  front  lpair=2
XF1   ib_ota2  tail1  dp1  dn1  inp  inn  vdd  vss  front  lpair=1

* drains held where the input cascodes would hold them
vdp2  dp2  0  {vdd-0.6}
vdn2  dn2  0  {vdd-0.6}
vdp1  dp1  0  {vdd-0.6}
vdn1  dn1  0  {vdd-0.6}

* differential input around VCM
vcm   cm   0  {vdd/2}
einp  inp  cm  dif  0  0.5
einn  inn  cm  dif  0  -0.5
vdif  dif  0  0  ac 1

* reference strip, as the core resistor and the filter's strips
XRR   rr  0  vss  sky130_fd_pr__res_high_po_5p73  L=175
vrr   rr  0  1

XDUT  iref  en  enb  rdy  rst  ib_ota1  ib_ota2  ib_ota3  ib_ota4  ib_ota5
+     ib_cm1  ib_cm2  ib_cm3  ib_cm4  ib_cm5  vdd  vss  bias

.control
set num_threads=1
op
let rref = -1/i(vrr)
let pin_ua = -i(v.xf2.vpin)*1e6
let pair2_ua = -i(vdp2)*1e6
let pair1_ua = -i(vdp1)*1e6
let tail2 = v(tail2)
let rref_kohm = rref/1e3
echo "ib_ota1_ua = $&pin_ua"
echo "pair_l2_ua = $&pair2_ua"
echo "pair_l1_ua = $&pair1_ua"
echo "tail_vds_l2 = $&tail2"
echo "rref_kohm = $&rref_kohm"

* gm of one device: half the differential input reaches each gate
ac lin 1 1 1
let gm2 = -2*real(i(vdp2))
let gm1 = -2*real(i(vdp1))
let gm_l2_us = gm2*1e6
let gm_l1_us = gm1*1e6
let gm_rref = gm2*op1.rref
let gm_rref_l1 = gm1*op1.rref
let gm_over_id = gm2/(op1.pair2_ua*1e-6)
echo "gm_l2_us = $&gm_l2_us"
echo "gm_l1_us = $&gm_l1_us"
echo "gm_over_id_l2 = $&gm_over_id"
echo "gm_rref = $&gm_rref"
echo "gm_rref_l1 = $&gm_rref_l1"
.endc
.end

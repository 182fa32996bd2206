ota_startup supply ramp with EN high, integrators 1 to 5
* ==============================================================================
* ota_startup.sp     Common-mode recovery after a supply ramp
* ==============================================================================

.param cscale = 1
.param tcode = {floor((80*cscale - 60)/7 + 0.5)}

* ------------------------------------------------------------------------------
* Integrator fixtures
* ------------------------------------------------------------------------------
* The bias sink follows the compliance of the cascoded mirror in the
* BIAS block, so it sinks nothing while its pin is at 0 V.

.subckt integ1 dp lp dn ln vcm vdd en enb
Xota  inp  inn  dp   dn   cmc  bo   en  enb  t2   t1   t0   vdd  0  ota1
* Miller bits at the code nearest to the capacitor scale
Vt2   t2   0    {vdd*floor(tcode/4)}
Vt1   t1   0    {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
Vt0   t0   0    {vdd*(tcode - 2*floor(tcode/2))}
Xcm   lp   ln   vcm  cmc  bc   en   enb vdd  0    cmfb1
Bbo   bo   0    I = 5u*tanh(max(v(bo), 0)/50m)
Bbc   bc   0    I = 5u*tanh(max(v(bc), 0)/50m)
Cfp   lp   inn  {80p*cscale}
Cfn   ln   inp  {80p*cscale}
Csp   inp  0    1.5p
Csn   inn  0    1.5p
Rsp1  inp  vcm  35.99k
Rsn1  inn  vcm  35.99k
Rsp2  inp  vcm  8.494k
Rsn2  inn  vcm  8.494k
Rsp3  inp  vcm  4.712k
Rsn3  inn  vcm  4.712k
Rsp4  inp  vcm  8.166k
Rsn4  inn  vcm  8.166k
Rsp5  inp  vcm  13.71k
Rsn5  inn  vcm  13.71k
Rsp6  inp  vcm  35.99k
Rsn6  inn  vcm  35.99k
Rlp1  lp   vcm  8.494k
Rln1  ln   vcm  8.494k
Rlp2  lp   vcm  15.92k
Rln2  ln   vcm  15.92k
Cwp   lp   0    0.5p
Cwn   ln   0    0.5p
.ends integ1

.subckt integ2 dp lp dn ln vcm vdd en enb
Xota  inp  inn  dp   dn   cmc  bo   en  enb  t2   t1   t0   vdd  0  ota2
* Miller bits of OTA2 at the code of cscale, which the capacitors follow
Vt2   t2   0    {vdd*floor(tcode/4)}
Vt1   t1   0    {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
Vt0   t0   0    {vdd*(tcode - 2*floor(tcode/2))}
Xcm   lp   ln   vcm  cmc  bc   en   enb 0 vdd  0    cmfb2
Bbo   bo   0    I = 5u*tanh(max(v(bo), 0)/50m)
Bbc   bc   0    I = 5u*tanh(max(v(bc), 0)/50m)
Cfp   lp   inn  {40p*cscale}
Cfn   ln   inp  {40p*cscale}
Csp   inp  0    1.5p
Csn   inn  0    1.5p
Rsp1  inp  vcm  15.92k
Rsn1  inn  vcm  15.92k
Rlp1  lp   vcm  4.712k
Rln1  ln   vcm  4.712k
Rlp2  lp   vcm  15.92k
Rln2  ln   vcm  15.92k
Cwp   lp   0    0.5p
Cwn   ln   0    0.5p
.ends integ2

.subckt integ3 dp lp dn ln vcm vdd en enb
Xota  inp  inn  dp   dn   cmc  bo   en  enb  t2   t1   t0   vdd  0  ota3
* Miller bits of OTA3 at the code of cscale, which the capacitors follow
Vt2   t2   0    {vdd*floor(tcode/4)}
Vt1   t1   0    {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
Vt0   t0   0    {vdd*(tcode - 2*floor(tcode/2))}
Xcm   lp   ln   vcm  cmc  bc   en   enb 0 vdd  0    cmfb2
Bbo   bo   0    I = 5u*tanh(max(v(bo), 0)/50m)
Bbc   bc   0    I = 5u*tanh(max(v(bc), 0)/50m)
Cfp   lp   inn  {40p*cscale}
Cfn   ln   inp  {40p*cscale}
Csp   inp  0    1.5p
Csn   inn  0    1.5p
Rsp1  inp  vcm  15.92k
Rsn1  inn  vcm  15.92k
Rlp1  lp   vcm  8.166k
Rln1  ln   vcm  8.166k
Rlp2  lp   vcm  15.92k
Rln2  ln   vcm  15.92k
Cwp   lp   0    0.5p
Cwn   ln   0    0.5p
.ends integ3

.subckt integ4 dp lp dn ln vcm vdd en enb
Xota  inp  inn  dp   dn   cmc  bo   en  enb  t2   t1   t0   vdd  0  ota4
* Miller bits of OTA4 at the code of cscale, which the capacitors follow
Vt2   t2   0    {vdd*floor(tcode/4)}
Vt1   t1   0    {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
Vt0   t0   0    {vdd*(tcode - 2*floor(tcode/2))}
Xcm   lp   ln   vcm  cmc  bc   en   enb 0 vdd  0    cmfb2
Bbo   bo   0    I = 5u*tanh(max(v(bo), 0)/50m)
Bbc   bc   0    I = 5u*tanh(max(v(bc), 0)/50m)
Cfp   lp   inn  {40p*cscale}
Cfn   ln   inp  {40p*cscale}
Csp   inp  0    1.5p
Csn   inn  0    1.5p
Rsp1  inp  vcm  15.92k
Rsn1  inn  vcm  15.92k
Rlp1  lp   vcm  13.71k
Rln1  ln   vcm  13.71k
Rlp2  lp   vcm  57.30k
Rln2  ln   vcm  57.30k
Cwp   lp   0    0.5p
Cwn   ln   0    0.5p
.ends integ4

.subckt integ5 dp lp dn ln vcm vdd en enb
Xota  inp  inn  dp   dn   cmc  bo   en  enb  t2   t1   t0   vdd  0  ota5
* Miller bits of OTA5 at the code of cscale, which the capacitors follow
Vt2   t2   0    {vdd*floor(tcode/4)}
Vt1   t1   0    {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
Vt0   t0   0    {vdd*(tcode - 2*floor(tcode/2))}
Xcm   lp   ln   vcm  cmc  bc   en   enb 0 vdd  0    cmfb2
Bbo   bo   0    I = 5u*tanh(max(v(bo), 0)/50m)
Bbc   bc   0    I = 5u*tanh(max(v(bc), 0)/50m)
Cfp   lp   inn  {20p*cscale}
Cfn   ln   inp  {20p*cscale}
Csp   inp  0    1.5p
Csn   inn  0    1.5p
Rsp1  inp  vcm  57.30k
Rsn1  inn  vcm  57.30k
Rlp1  lp   vcm  35.99k
Rln1  ln   vcm  35.99k
Cwp   lp   0    0.5p
Cwn   ln   0    0.5p
Cap   lp   0    5p
Can   ln   0    5p
.ends integ5

* ------------------------------------------------------------------------------
* Supply ramp
* ------------------------------------------------------------------------------
Vdd   vdd  0    pwl(0 0 10u {vdd})
Venb  enb  0    0
Ben   en   0    V = v(vdd)
Bcm   vcm  0    V = v(vdd)/2

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------
X1    o1p o1p o1n o1n vcm vdd en enb integ1
X2    o2p o2p o2n o2n vcm vdd en enb integ2
X3    o3p o3p o3n o3n vcm vdd en enb integ3
X4    o4p o4p o4n o4n vcm vdd en enb integ4
X5    o5p o5p o5n o5n vcm vdd en enb integ5

.control
set num_threads=1
save v(vcm) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n)
tran 20n 60u uic
let cm = 1000*((v(o1p) + v(o1n))/2 - v(vcm))
let dm = 1000*(v(o1p) - v(o1n))
meas tran cm50 find cm at=50u
meas tran dm50 find dm at=50u
meas tran cm20 find cm at=20u
echo "ota1.startup_cm_error_20us_mv = $&cm20"
echo "ota1.startup_cm_error_mv = $&cm50"
echo "ota1.startup_dm_mv = $&dm50"
let cm = 1000*((v(o2p) + v(o2n))/2 - v(vcm))
let dm = 1000*(v(o2p) - v(o2n))
meas tran cm50 find cm at=50u
meas tran dm50 find dm at=50u
meas tran cm20 find cm at=20u
echo "ota2.startup_cm_error_20us_mv = $&cm20"
echo "ota2.startup_cm_error_mv = $&cm50"
echo "ota2.startup_dm_mv = $&dm50"
let cm = 1000*((v(o3p) + v(o3n))/2 - v(vcm))
let dm = 1000*(v(o3p) - v(o3n))
meas tran cm50 find cm at=50u
meas tran dm50 find dm at=50u
meas tran cm20 find cm at=20u
echo "ota3.startup_cm_error_20us_mv = $&cm20"
echo "ota3.startup_cm_error_mv = $&cm50"
echo "ota3.startup_dm_mv = $&dm50"
let cm = 1000*((v(o4p) + v(o4n))/2 - v(vcm))
let dm = 1000*(v(o4p) - v(o4n))
meas tran cm50 find cm at=50u
meas tran dm50 find dm at=50u
meas tran cm20 find cm at=20u
echo "ota4.startup_cm_error_20us_mv = $&cm20"
echo "ota4.startup_cm_error_mv = $&cm50"
echo "ota4.startup_dm_mv = $&dm50"
let cm = 1000*((v(o5p) + v(o5n))/2 - v(vcm))
let dm = 1000*(v(o5p) - v(o5n))
meas tran cm50 find cm at=50u
meas tran dm50 find dm at=50u
meas tran cm20 find cm at=20u
echo "ota5.startup_cm_error_20us_mv = $&cm20"
echo "ota5.startup_cm_error_mv = $&cm50"
echo "ota5.startup_dm_mv = $&dm50"
.endc

.end

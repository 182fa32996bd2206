ota_loop integrator loop gain of ota1 to ota5 by double injection
* ==============================================================================
* ota_loop.sp        Differential and CM loop gain, five integrators
* ==============================================================================

.param cscale = 1
.param tcode = {floor((80*cscale - 60)/7 + 0.5)}

* ------------------------------------------------------------------------------
* Integrator fixtures
* ------------------------------------------------------------------------------

.subckt integ1 dp lp dn ln vcm vdd en enb
Xota  inp  inn  dp   dn   cmc  bo   en  enb  t2   t1   t0   vdd  0  ota1
* Miller bits at the code nearest to the capacitor scale
Vt2   t2   0    {vdd*floor(tcode/4)}
Vt1   t1   0    {vdd*(floor(tcode/2) - 2*floor(tcode/4))}
Vt0   t0   0    {vdd*(tcode - 2*floor(tcode/2))}
Xcm   lp   ln   vcm  cmc  bc   en   enb vdd  0    cmfb1
Ibo   bo   0    5u
Ibc   bc   0    5u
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
Ibo   bo   0    5u
Ibc   bc   0    5u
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
Ibo   bo   0    5u
Ibc   bc   0    5u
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
Ibo   bo   0    5u
Ibc   bc   0    5u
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
Ibo   bo   0    5u
Ibc   bc   0    5u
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
* Supplies
* ------------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Ven   en   0    {vdd}
Venb  enb  0    0
Vcm   vcm  0    {vdd/2}

* ------------------------------------------------------------------------------
* Injection at the OTA outputs
* ------------------------------------------------------------------------------
* Each integrator is placed four times: voltage and current injection,
* antiphase for the differential loop and in phase for the CM loop.

* integrator 1
X1dv  d1dvp l1dvp d1dvn l1dvn vcm vdd en enb integ1
V1dvp d1dvp l1dvp dc 0 ac 1
V1dvn d1dvn l1dvn dc 0 ac 1 180
X1di  d1dip l1dip d1din l1din vcm vdd en enb integ1
V1dip d1dip l1dip dc 0 ac 0
V1din d1din l1din dc 0 ac 0
I1dip 0 l1dip dc 0 ac 1
I1din 0 l1din dc 0 ac 1 180
X1cv  d1cvp l1cvp d1cvn l1cvn vcm vdd en enb integ1
V1cvp d1cvp l1cvp dc 0 ac 1
V1cvn d1cvn l1cvn dc 0 ac 1
X1ci  d1cip l1cip d1cin l1cin vcm vdd en enb integ1
V1cip d1cip l1cip dc 0 ac 0
V1cin d1cin l1cin dc 0 ac 0
I1cip 0 l1cip dc 0 ac 1
I1cin 0 l1cin dc 0 ac 1

* integrator 2
X2dv  d2dvp l2dvp d2dvn l2dvn vcm vdd en enb integ2
V2dvp d2dvp l2dvp dc 0 ac 1
V2dvn d2dvn l2dvn dc 0 ac 1 180
X2di  d2dip l2dip d2din l2din vcm vdd en enb integ2
V2dip d2dip l2dip dc 0 ac 0
V2din d2din l2din dc 0 ac 0
I2dip 0 l2dip dc 0 ac 1
I2din 0 l2din dc 0 ac 1 180
X2cv  d2cvp l2cvp d2cvn l2cvn vcm vdd en enb integ2
V2cvp d2cvp l2cvp dc 0 ac 1
V2cvn d2cvn l2cvn dc 0 ac 1
X2ci  d2cip l2cip d2cin l2cin vcm vdd en enb integ2
V2cip d2cip l2cip dc 0 ac 0
V2cin d2cin l2cin dc 0 ac 0
I2cip 0 l2cip dc 0 ac 1
I2cin 0 l2cin dc 0 ac 1

* integrator 3
X3dv  d3dvp l3dvp d3dvn l3dvn vcm vdd en enb integ3
V3dvp d3dvp l3dvp dc 0 ac 1
V3dvn d3dvn l3dvn dc 0 ac 1 180
X3di  d3dip l3dip d3din l3din vcm vdd en enb integ3
V3dip d3dip l3dip dc 0 ac 0
V3din d3din l3din dc 0 ac 0
I3dip 0 l3dip dc 0 ac 1
I3din 0 l3din dc 0 ac 1 180
X3cv  d3cvp l3cvp d3cvn l3cvn vcm vdd en enb integ3
V3cvp d3cvp l3cvp dc 0 ac 1
V3cvn d3cvn l3cvn dc 0 ac 1
X3ci  d3cip l3cip d3cin l3cin vcm vdd en enb integ3
V3cip d3cip l3cip dc 0 ac 0
V3cin d3cin l3cin dc 0 ac 0
I3cip 0 l3cip dc 0 ac 1
I3cin 0 l3cin dc 0 ac 1

* integrator 4
X4dv  d4dvp l4dvp d4dvn l4dvn vcm vdd en enb integ4
V4dvp d4dvp l4dvp dc 0 ac 1
V4dvn d4dvn l4dvn dc 0 ac 1 180
X4di  d4dip l4dip d4din l4din vcm vdd en enb integ4
V4dip d4dip l4dip dc 0 ac 0
V4din d4din l4din dc 0 ac 0
I4dip 0 l4dip dc 0 ac 1
I4din 0 l4din dc 0 ac 1 180
X4cv  d4cvp l4cvp d4cvn l4cvn vcm vdd en enb integ4
V4cvp d4cvp l4cvp dc 0 ac 1
V4cvn d4cvn l4cvn dc 0 ac 1
X4ci  d4cip l4cip d4cin l4cin vcm vdd en enb integ4
V4cip d4cip l4cip dc 0 ac 0
V4cin d4cin l4cin dc 0 ac 0
I4cip 0 l4cip dc 0 ac 1
I4cin 0 l4cin dc 0 ac 1

* integrator 5
X5dv  d5dvp l5dvp d5dvn l5dvn vcm vdd en enb integ5
V5dvp d5dvp l5dvp dc 0 ac 1
V5dvn d5dvn l5dvn dc 0 ac 1 180
X5di  d5dip l5dip d5din l5din vcm vdd en enb integ5
V5dip d5dip l5dip dc 0 ac 0
V5din d5din l5din dc 0 ac 0
I5dip 0 l5dip dc 0 ac 1
I5din 0 l5din dc 0 ac 1 180
X5cv  d5cvp l5cvp d5cvn l5cvn vcm vdd en enb integ5
V5cvp d5cvp l5cvp dc 0 ac 1
V5cvn d5cvn l5cvn dc 0 ac 1
X5ci  d5cip l5cip d5cin l5cin vcm vdd en enb integ5
V5cip d5cip l5cip dc 0 ac 0
V5cin d5cin l5cin dc 0 ac 0
I5cip 0 l5cip dc 0 ac 1
I5cin 0 l5cin dc 0 ac 1

.control
set num_threads=1
set noaskquit
foreach code 0.75 1 1.36
  alterparam cscale = $code
  reset
  ac dec 40 1k 3g
  let tv = -(v(d1dvp) - v(d1dvn))/(v(l1dvp) - v(l1dvn))
  let ir = i(v1dip) - i(v1din)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota1.fc_dm_mhz_code$code = $&fcm"
  echo "ota1.pm_dm_deg_code$code = $&pm"
  meas ac f180 when tph=-180 fall=1
  meas ac gm180 find tdb at=f180
  let gmar = -gm180
  echo "ota1.gain_margin_dm_db_code$code = $&gmar"
  let tv = -(v(d1cvp) + v(d1cvn))/(v(l1cvp) + v(l1cvn))
  let ir = i(v1cip) + i(v1cin)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota1.fc_cm_mhz_code$code = $&fcm"
  echo "ota1.pm_cm_deg_code$code = $&pm"
  let tv = -(v(d2dvp) - v(d2dvn))/(v(l2dvp) - v(l2dvn))
  let ir = i(v2dip) - i(v2din)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota2.fc_dm_mhz_code$code = $&fcm"
  echo "ota2.pm_dm_deg_code$code = $&pm"
  meas ac f180 when tph=-180 fall=1
  meas ac gm180 find tdb at=f180
  let gmar = -gm180
  echo "ota2.gain_margin_dm_db_code$code = $&gmar"
  let tv = -(v(d2cvp) + v(d2cvn))/(v(l2cvp) + v(l2cvn))
  let ir = i(v2cip) + i(v2cin)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota2.fc_cm_mhz_code$code = $&fcm"
  echo "ota2.pm_cm_deg_code$code = $&pm"
  let tv = -(v(d3dvp) - v(d3dvn))/(v(l3dvp) - v(l3dvn))
  let ir = i(v3dip) - i(v3din)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota3.fc_dm_mhz_code$code = $&fcm"
  echo "ota3.pm_dm_deg_code$code = $&pm"
  meas ac f180 when tph=-180 fall=1
  meas ac gm180 find tdb at=f180
  let gmar = -gm180
  echo "ota3.gain_margin_dm_db_code$code = $&gmar"
  let tv = -(v(d3cvp) + v(d3cvn))/(v(l3cvp) + v(l3cvn))
  let ir = i(v3cip) + i(v3cin)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota3.fc_cm_mhz_code$code = $&fcm"
  echo "ota3.pm_cm_deg_code$code = $&pm"
  let tv = -(v(d4dvp) - v(d4dvn))/(v(l4dvp) - v(l4dvn))
  let ir = i(v4dip) - i(v4din)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota4.fc_dm_mhz_code$code = $&fcm"
  echo "ota4.pm_dm_deg_code$code = $&pm"
  meas ac f180 when tph=-180 fall=1
  meas ac gm180 find tdb at=f180
  let gmar = -gm180
  echo "ota4.gain_margin_dm_db_code$code = $&gmar"
  let tv = -(v(d4cvp) + v(d4cvn))/(v(l4cvp) + v(l4cvn))
  let ir = i(v4cip) + i(v4cin)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota4.fc_cm_mhz_code$code = $&fcm"
  echo "ota4.pm_cm_deg_code$code = $&pm"
  let tv = -(v(d5dvp) - v(d5dvn))/(v(l5dvp) - v(l5dvn))
  let ir = i(v5dip) - i(v5din)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota5.fc_dm_mhz_code$code = $&fcm"
  echo "ota5.pm_dm_deg_code$code = $&pm"
  meas ac f180 when tph=-180 fall=1
  meas ac gm180 find tdb at=f180
  let gmar = -gm180
  echo "ota5.gain_margin_dm_db_code$code = $&gmar"
  let tv = -(v(d5cvp) + v(d5cvn))/(v(l5cvp) + v(l5cvn))
  let ir = i(v5cip) + i(v5cin)
  let ti = -ir/(ir + 2)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=last
  meas ac ph find tph at=fc
  let pm = ph + 180
  let fcm = fc/1e6
  echo "ota5.fc_cm_mhz_code$code = $&fcm"
  echo "ota5.pm_cm_deg_code$code = $&pm"
end
.endc

.end

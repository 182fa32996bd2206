ota_open open-loop gain, noise, supply and tail headroom of ota1 to ota5
* ==============================================================================
* ota_open.sp        Loaded open-loop gain, noise and bias points
* ==============================================================================

.param cscale = 1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Ven   en   0    {vdd}
Venb  enb  0    0
Vcm   vcm  0    {vdd/2}

* ------------------------------------------------------------------------------
* OTA 1 with its integrator loads
* ------------------------------------------------------------------------------
Vo1   vo1  0    {vdd}
Vc1   vc1  0    {vdd}
Vd1   d1   0    dc 0 ac 1
Ep1   ip1  vcm  d1  0  0.5
En1   in1  vcm  d1  0  -0.5
* Miller bits of OTA1 at code 3, like the integrating capacitor below
Xota1 ip1 in1 op1 on1 cmc1 bo1 en enb 0 vo1 vo1 vo1 0 ota1
Xcm1  op1 on1 vcm cmc1 bc1 en enb vc1 0 cmfb1
Ibo1  bo1  0    5u
Ibc1  bc1  0    5u
* The integrating capacitor ends on a copy of the summing node, which
* loads the output as in the integrator while the input is driven.
Cfp1  op1  sp1  80p
Cfn1  on1  sn1  80p
Csp1  sp1  0    3p
Csn1  sn1  0    3p
Rsp11 sp1 vcm 35.99k
Rsn11 sn1 vcm 35.99k
Rsp12 sp1 vcm 8.494k
Rsn12 sn1 vcm 8.494k
Rsp13 sp1 vcm 4.712k
Rsn13 sn1 vcm 4.712k
Rsp14 sp1 vcm 8.166k
Rsn14 sn1 vcm 8.166k
Rsp15 sp1 vcm 13.71k
Rsn15 sn1 vcm 13.71k
Rsp16 sp1 vcm 35.99k
Rsn16 sn1 vcm 35.99k
Rlp11 op1 vcm 8.494k
Rln11 on1 vcm 8.494k
Rlp12 op1 vcm 15.92k
Rln12 on1 vcm 15.92k
Cwp1  op1  0    0.5p
Cwn1  on1  0    0.5p

* ------------------------------------------------------------------------------
* OTA 2 with its integrator loads
* ------------------------------------------------------------------------------
Vo2   vo2  0    {vdd}
Vc2   vc2  0    {vdd}
Vd2   d2   0    dc 0 ac 1
Ep2   ip2  vcm  d2  0  0.5
En2   in2  vcm  d2  0  -0.5
Xota2 ip2 in2 op2 on2 cmc2 bo2 en enb 0 vo2 vo2 vo2 0 ota2
Xcm2  op2 on2 vcm cmc2 bc2 en enb 0 vc2 0 cmfb2
Ibo2  bo2  0    5u
Ibc2  bc2  0    5u
Cfp2  op2  sp2  40p
Cfn2  on2  sn2  40p
Csp2  sp2  0    3p
Csn2  sn2  0    3p
Rsp21 sp2 vcm 15.92k
Rsn21 sn2 vcm 15.92k
Rlp21 op2 vcm 4.712k
Rln21 on2 vcm 4.712k
Rlp22 op2 vcm 15.92k
Rln22 on2 vcm 15.92k
Cwp2  op2  0    0.5p
Cwn2  on2  0    0.5p

* ------------------------------------------------------------------------------
* OTA 3 with its integrator loads
* ------------------------------------------------------------------------------
Vo3   vo3  0    {vdd}
Vc3   vc3  0    {vdd}
Vd3   d3   0    dc 0 ac 1
Ep3   ip3  vcm  d3  0  0.5
En3   in3  vcm  d3  0  -0.5
Xota3 ip3 in3 op3 on3 cmc3 bo3 en enb 0 vo3 vo3 vo3 0 ota3
Xcm3  op3 on3 vcm cmc3 bc3 en enb 0 vc3 0 cmfb2
Ibo3  bo3  0    5u
Ibc3  bc3  0    5u
Cfp3  op3  sp3  40p
Cfn3  on3  sn3  40p
Csp3  sp3  0    3p
Csn3  sn3  0    3p
Rsp31 sp3 vcm 15.92k
Rsn31 sn3 vcm 15.92k
Rlp31 op3 vcm 8.166k
Rln31 on3 vcm 8.166k
Rlp32 op3 vcm 15.92k
Rln32 on3 vcm 15.92k
Cwp3  op3  0    0.5p
Cwn3  on3  0    0.5p

* ------------------------------------------------------------------------------
* OTA 4 with its integrator loads
* ------------------------------------------------------------------------------
Vo4   vo4  0    {vdd}
Vc4   vc4  0    {vdd}
Vd4   d4   0    dc 0 ac 1
Ep4   ip4  vcm  d4  0  0.5
En4   in4  vcm  d4  0  -0.5
Xota4 ip4 in4 op4 on4 cmc4 bo4 en enb 0 vo4 vo4 vo4 0 ota4
Xcm4  op4 on4 vcm cmc4 bc4 en enb 0 vc4 0 cmfb2
Ibo4  bo4  0    5u
Ibc4  bc4  0    5u
Cfp4  op4  sp4  40p
Cfn4  on4  sn4  40p
Csp4  sp4  0    3p
Csn4  sn4  0    3p
Rsp41 sp4 vcm 15.92k
Rsn41 sn4 vcm 15.92k
Rlp41 op4 vcm 13.71k
Rln41 on4 vcm 13.71k
Rlp42 op4 vcm 57.30k
Rln42 on4 vcm 57.30k
Cwp4  op4  0    0.5p
Cwn4  on4  0    0.5p

* ------------------------------------------------------------------------------
* OTA 5 with its integrator loads
* ------------------------------------------------------------------------------
Vo5   vo5  0    {vdd}
Vc5   vc5  0    {vdd}
Vd5   d5   0    dc 0 ac 1
Ep5   ip5  vcm  d5  0  0.5
En5   in5  vcm  d5  0  -0.5
Xota5 ip5 in5 op5 on5 cmc5 bo5 en enb 0 vo5 vo5 vo5 0 ota5
Xcm5  op5 on5 vcm cmc5 bc5 en enb 0 vc5 0 cmfb2
Ibo5  bo5  0    5u
Ibc5  bc5  0    5u
Cfp5  op5  sp5  20p
Cfn5  on5  sn5  20p
Csp5  sp5  0    3p
Csn5  sn5  0    3p
Rsp51 sp5 vcm 57.30k
Rsn51 sn5 vcm 57.30k
Rlp51 op5 vcm 35.99k
Rln51 on5 vcm 35.99k
Cwp5  op5  0    0.5p
Cwn5  on5  0    0.5p
Cap5  op5  0    5p
Can5  on5  0    5p

.control
set num_threads=1

op
let iota = -i(vo1)*1e6
let icm = -i(vc1)*1e6
let vtail = v(xota1.tail)
let cmerr = 1000*((v(op1) + v(on1))/2 - v(vcm))
let vg2 = v(xota1.gp)
echo "ota1.supply_ua = $&iota"
echo "ota1.cmfb_supply_ua = $&icm"
echo "ota1.tail_vds_v = $&vtail"
echo "ota1.first_stage_out_v = $&vg2"
echo "ota1.op_cm_error_mv = $&cmerr"
let iota = -i(vo2)*1e6
let icm = -i(vc2)*1e6
let vtail = v(xota2.tail)
let cmerr = 1000*((v(op2) + v(on2))/2 - v(vcm))
let vg2 = v(xota2.gp)
echo "ota2.supply_ua = $&iota"
echo "ota2.cmfb_supply_ua = $&icm"
echo "ota2.tail_vds_v = $&vtail"
echo "ota2.first_stage_out_v = $&vg2"
echo "ota2.op_cm_error_mv = $&cmerr"
let iota = -i(vo3)*1e6
let icm = -i(vc3)*1e6
let vtail = v(xota3.tail)
let cmerr = 1000*((v(op3) + v(on3))/2 - v(vcm))
let vg2 = v(xota3.gp)
echo "ota3.supply_ua = $&iota"
echo "ota3.cmfb_supply_ua = $&icm"
echo "ota3.tail_vds_v = $&vtail"
echo "ota3.first_stage_out_v = $&vg2"
echo "ota3.op_cm_error_mv = $&cmerr"
let iota = -i(vo4)*1e6
let icm = -i(vc4)*1e6
let vtail = v(xota4.tail)
let cmerr = 1000*((v(op4) + v(on4))/2 - v(vcm))
let vg2 = v(xota4.gp)
echo "ota4.supply_ua = $&iota"
echo "ota4.cmfb_supply_ua = $&icm"
echo "ota4.tail_vds_v = $&vtail"
echo "ota4.first_stage_out_v = $&vg2"
echo "ota4.op_cm_error_mv = $&cmerr"
let iota = -i(vo5)*1e6
let icm = -i(vc5)*1e6
let vtail = v(xota5.tail)
let cmerr = 1000*((v(op5) + v(on5))/2 - v(vcm))
let vg2 = v(xota5.gp)
echo "ota5.supply_ua = $&iota"
echo "ota5.cmfb_supply_ua = $&icm"
echo "ota5.tail_vds_v = $&vtail"
echo "ota5.first_stage_out_v = $&vg2"
echo "ota5.op_cm_error_mv = $&cmerr"

ac dec 20 1 3g
let a = db(v(op1) - v(on1))
let p = 180/pi*cph(v(op1) - v(on1))
meas ac a0 find a at=10
meas ac wt when a=0 fall=last
meas ac pt find p at=wt
let wtm = wt/1e6
let pmo = pt + 180
echo "ota1.a0_db = $&a0"
echo "ota1.wt_mhz = $&wtm"
echo "ota1.open_pm_deg = $&pmo"
let a = db(v(op2) - v(on2))
let p = 180/pi*cph(v(op2) - v(on2))
meas ac a0 find a at=10
meas ac wt when a=0 fall=last
meas ac pt find p at=wt
let wtm = wt/1e6
let pmo = pt + 180
echo "ota2.a0_db = $&a0"
echo "ota2.wt_mhz = $&wtm"
echo "ota2.open_pm_deg = $&pmo"
let a = db(v(op3) - v(on3))
let p = 180/pi*cph(v(op3) - v(on3))
meas ac a0 find a at=10
meas ac wt when a=0 fall=last
meas ac pt find p at=wt
let wtm = wt/1e6
let pmo = pt + 180
echo "ota3.a0_db = $&a0"
echo "ota3.wt_mhz = $&wtm"
echo "ota3.open_pm_deg = $&pmo"
let a = db(v(op4) - v(on4))
let p = 180/pi*cph(v(op4) - v(on4))
meas ac a0 find a at=10
meas ac wt when a=0 fall=last
meas ac pt find p at=wt
let wtm = wt/1e6
let pmo = pt + 180
echo "ota4.a0_db = $&a0"
echo "ota4.wt_mhz = $&wtm"
echo "ota4.open_pm_deg = $&pmo"
let a = db(v(op5) - v(on5))
let p = 180/pi*cph(v(op5) - v(on5))
meas ac a0 find a at=10
meas ac wt when a=0 fall=last
meas ac pt find p at=wt
let wtm = wt/1e6
let pmo = pt + 180
echo "ota5.a0_db = $&a0"
echo "ota5.wt_mhz = $&wtm"
echo "ota5.open_pm_deg = $&pmo"

noise v(op1, on1) vd1 lin 1 100k 100k
let vn = inoise_spectrum*1e9
echo "ota1.noise_100k_nv = $&vn"
noise v(op1, on1) vd1 lin 1 1k 1k
let vn = inoise_spectrum*1e9
echo "ota1.noise_1k_nv = $&vn"
noise v(op2, on2) vd2 lin 1 100k 100k
let vn = inoise_spectrum*1e9
echo "ota2.noise_100k_nv = $&vn"
noise v(op2, on2) vd2 lin 1 1k 1k
let vn = inoise_spectrum*1e9
echo "ota2.noise_1k_nv = $&vn"
noise v(op3, on3) vd3 lin 1 100k 100k
let vn = inoise_spectrum*1e9
echo "ota3.noise_100k_nv = $&vn"
noise v(op3, on3) vd3 lin 1 1k 1k
let vn = inoise_spectrum*1e9
echo "ota3.noise_1k_nv = $&vn"
noise v(op4, on4) vd4 lin 1 100k 100k
let vn = inoise_spectrum*1e9
echo "ota4.noise_100k_nv = $&vn"
noise v(op4, on4) vd4 lin 1 1k 1k
let vn = inoise_spectrum*1e9
echo "ota4.noise_1k_nv = $&vn"
noise v(op5, on5) vd5 lin 1 100k 100k
let vn = inoise_spectrum*1e9
echo "ota5.noise_100k_nv = $&vn"
noise v(op5, on5) vd5 lin 1 1k 1k
let vn = inoise_spectrum*1e9
echo "ota5.noise_1k_nv = $&vn"
.endc

.end

ota_swing output swing of ota1 to ota5 against their resistive loads
* ==============================================================================
* ota_swing.sp       Open-loop gain across the output swing
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Ven   en   0    {vdd}
Venb  enb  0    0
Vcm   vcm  0    {vdd/2}
Vdd   vdd  0    {vdd}
Vd    d    0    0
* One DC source drives every OTA, each input through its own gain so that
* the outputs reach the swing at the same step of the sweep.

* ------------------------------------------------------------------------------
* OTA 1 with its resistive loads
* ------------------------------------------------------------------------------
Ep1   ip1  vcm  d    0  {0.5*scale1}
En1   in1  vcm  d    0  {-0.5*scale1}
Xota1 ip1 in1 op1 on1 cmc1 bo1 en enb 0 vdd vdd vdd 0 ota1
Xcm1  op1 on1 vcm cmc1 bc1 en enb vdd 0 cmfb1
Ibo1  bo1  0    5u
Ibc1  bc1  0    5u
Rlp11 op1 vcm 8.494k
Rln11 on1 vcm 8.494k
Rlp12 op1 vcm 15.92k
Rln12 on1 vcm 15.92k

* ------------------------------------------------------------------------------
* OTA 2 with its resistive loads
* ------------------------------------------------------------------------------
Ep2   ip2  vcm  d    0  {0.5*scale2}
En2   in2  vcm  d    0  {-0.5*scale2}
Xota2 ip2 in2 op2 on2 cmc2 bo2 en enb 0 vdd vdd vdd 0 ota2
Xcm2  op2 on2 vcm cmc2 bc2 en enb 0 vdd 0 cmfb2
Ibo2  bo2  0    5u
Ibc2  bc2  0    5u
Rlp21 op2 vcm 4.712k
Rln21 on2 vcm 4.712k
Rlp22 op2 vcm 15.92k
Rln22 on2 vcm 15.92k

* ------------------------------------------------------------------------------
* OTA 3 with its resistive loads
* ------------------------------------------------------------------------------
Ep3   ip3  vcm  d    0  {0.5*scale3}
En3   in3  vcm  d    0  {-0.5*scale3}
Xota3 ip3 in3 op3 on3 cmc3 bo3 en enb 0 vdd vdd vdd 0 ota3
Xcm3  op3 on3 vcm cmc3 bc3 en enb 0 vdd 0 cmfb2
Ibo3  bo3  0    5u
Ibc3  bc3  0    5u
Rlp31 op3 vcm 8.166k
Rln31 on3 vcm 8.166k
Rlp32 op3 vcm 15.92k
Rln32 on3 vcm 15.92k

* ------------------------------------------------------------------------------
* OTA 4 with its resistive loads
* ------------------------------------------------------------------------------
Ep4   ip4  vcm  d    0  {0.5*scale4}
En4   in4  vcm  d    0  {-0.5*scale4}
Xota4 ip4 in4 op4 on4 cmc4 bo4 en enb 0 vdd vdd vdd 0 ota4
Xcm4  op4 on4 vcm cmc4 bc4 en enb 0 vdd 0 cmfb2
Ibo4  bo4  0    5u
Ibc4  bc4  0    5u
Rlp41 op4 vcm 13.71k
Rln41 on4 vcm 13.71k
Rlp42 op4 vcm 57.30k
Rln42 on4 vcm 57.30k

* ------------------------------------------------------------------------------
* OTA 5 with its resistive loads
* ------------------------------------------------------------------------------
Ep5   ip5  vcm  d    0  {0.5*scale5}
En5   in5  vcm  d    0  {-0.5*scale5}
Xota5 ip5 in5 op5 on5 cmc5 bo5 en enb 0 vdd vdd vdd 0 ota5
Xcm5  op5 on5 vcm cmc5 bc5 en enb 0 vdd 0 cmfb2
Ibo5  bo5  0    5u
Ibc5  bc5  0    5u
Rlp51 op5 vcm 35.99k
Rln51 on5 vcm 35.99k

.param scale1 = 1 scale2 = 1 scale3 = 1 scale4 = 1 scale5 = 1

.control
set num_threads=1
dc vd -2m 2m 1u
let vod = v(op1) - v(on1)
let a = abs(deriv(vod))
meas dc amid find a at=0
meas dc xhi when vod=0.86
meas dc xlo when vod=-0.86
meas dc ahi find a at=xhi
meas dc alo find a at=xlo
meas dc vphi find v(op1) at=xhi
meas dc vplo find v(op1) at=xlo
let drop = 20*log10(amid/min(ahi, alo))
echo "ota1.swing_gain_drop_db = $&drop"
echo "ota1.swing_out_high_v = $&vphi"
echo "ota1.swing_out_low_v = $&vplo"
let vod = v(op2) - v(on2)
let a = abs(deriv(vod))
meas dc amid find a at=0
meas dc xhi when vod=0.86
meas dc xlo when vod=-0.86
meas dc ahi find a at=xhi
meas dc alo find a at=xlo
meas dc vphi find v(op2) at=xhi
meas dc vplo find v(op2) at=xlo
let drop = 20*log10(amid/min(ahi, alo))
echo "ota2.swing_gain_drop_db = $&drop"
echo "ota2.swing_out_high_v = $&vphi"
echo "ota2.swing_out_low_v = $&vplo"
let vod = v(op3) - v(on3)
let a = abs(deriv(vod))
meas dc amid find a at=0
meas dc xhi when vod=0.86
meas dc xlo when vod=-0.86
meas dc ahi find a at=xhi
meas dc alo find a at=xlo
meas dc vphi find v(op3) at=xhi
meas dc vplo find v(op3) at=xlo
let drop = 20*log10(amid/min(ahi, alo))
echo "ota3.swing_gain_drop_db = $&drop"
echo "ota3.swing_out_high_v = $&vphi"
echo "ota3.swing_out_low_v = $&vplo"
let vod = v(op4) - v(on4)
let a = abs(deriv(vod))
meas dc amid find a at=0
meas dc xhi when vod=0.86
meas dc xlo when vod=-0.86
meas dc ahi find a at=xhi
meas dc alo find a at=xlo
meas dc vphi find v(op4) at=xhi
meas dc vplo find v(op4) at=xlo
let drop = 20*log10(amid/min(ahi, alo))
echo "ota4.swing_gain_drop_db = $&drop"
echo "ota4.swing_out_high_v = $&vphi"
echo "ota4.swing_out_low_v = $&vplo"
let vod = v(op5) - v(on5)
let a = abs(deriv(vod))
meas dc amid find a at=0
meas dc xhi when vod=0.86
meas dc xlo when vod=-0.86
meas dc ahi find a at=xhi
meas dc alo find a at=xlo
meas dc vphi find v(op5) at=xhi
meas dc vplo find v(op5) at=xlo
let drop = 20*log10(amid/min(ahi, alo))
echo "ota5.swing_gain_drop_db = $&drop"
echo "ota5.swing_out_high_v = $&vphi"
echo "ota5.swing_out_low_v = $&vplo"
.endc

.end

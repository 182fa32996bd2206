ota_powerdown supply and pin leakage with EN low, ota1 to ota5
* ==============================================================================
* ota_powerdown.sp   Power-down current and output isolation
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Ven   en   0    0
Venb  enb  0    {vdd}
Vcm   vcm  0    {vdd/2}
* Inputs and outputs are held at VCM through their own sources, which
* read any path from a pin to a rail.

Vo1   vo1  0    {vdd}
Vc1   vc1  0    {vdd}
Vip1  ip1  vcm  0
Vin1  in1  vcm  0
Vop1  op1  vcm  0
Von1  on1  vcm  0
* every Miller bit of OTA1 selected, so that each bit switch and its well are biased
Xota1 ip1 in1 op1 on1 cmc1 bo1 en enb vo1 vo1 vo1 vo1 0 ota1
Xcm1  op1 on1 vcm cmc1 bo1c en enb vc1 0 cmfb1

Vo2   vo2  0    {vdd}
Vc2   vc2  0    {vdd}
Vip2  ip2  vcm  0
Vin2  in2  vcm  0
Vop2  op2  vcm  0
Von2  on2  vcm  0
Xota2 ip2 in2 op2 on2 cmc2 bo2 en enb 0 vo2 vo2 vo2 0 ota2
Xcm2  op2 on2 vcm cmc2 bo2c en enb 0 vc2 0 cmfb2

Vo3   vo3  0    {vdd}
Vc3   vc3  0    {vdd}
Vip3  ip3  vcm  0
Vin3  in3  vcm  0
Vop3  op3  vcm  0
Von3  on3  vcm  0
Xota3 ip3 in3 op3 on3 cmc3 bo3 en enb 0 vo3 vo3 vo3 0 ota3
Xcm3  op3 on3 vcm cmc3 bo3c en enb 0 vc3 0 cmfb2

Vo4   vo4  0    {vdd}
Vc4   vc4  0    {vdd}
Vip4  ip4  vcm  0
Vin4  in4  vcm  0
Vop4  op4  vcm  0
Von4  on4  vcm  0
Xota4 ip4 in4 op4 on4 cmc4 bo4 en enb 0 vo4 vo4 vo4 0 ota4
Xcm4  op4 on4 vcm cmc4 bo4c en enb 0 vc4 0 cmfb2

Vo5   vo5  0    {vdd}
Vc5   vc5  0    {vdd}
Vip5  ip5  vcm  0
Vin5  in5  vcm  0
Vop5  op5  vcm  0
Von5  on5  vcm  0
Xota5 ip5 in5 op5 on5 cmc5 bo5 en enb 0 vo5 vo5 vo5 0 ota5
Xcm5  op5 on5 vcm cmc5 bo5c en enb 0 vc5 0 cmfb2

.control
set num_threads=1
tran 10n 2u
meas tran io avg i(vo1) from=1u to=2u
meas tran ic avg i(vc1) from=1u to=2u
meas tran ipin avg i(vip1) from=1u to=2u
let itot = -(io + ic)*1e9
let ipins = (abs(i(vip1)) + abs(i(vin1)) + abs(i(vop1)) + abs(i(von1)))*1e9
meas tran ipmax max ipins from=1u to=2u
echo "ota1.powerdown_na = $&itot"
echo "ota1.pin_leakage_na = $&ipmax"
meas tran io avg i(vo2) from=1u to=2u
meas tran ic avg i(vc2) from=1u to=2u
meas tran ipin avg i(vip2) from=1u to=2u
let itot = -(io + ic)*1e9
let ipins = (abs(i(vip2)) + abs(i(vin2)) + abs(i(vop2)) + abs(i(von2)))*1e9
meas tran ipmax max ipins from=1u to=2u
echo "ota2.powerdown_na = $&itot"
echo "ota2.pin_leakage_na = $&ipmax"
meas tran io avg i(vo3) from=1u to=2u
meas tran ic avg i(vc3) from=1u to=2u
meas tran ipin avg i(vip3) from=1u to=2u
let itot = -(io + ic)*1e9
let ipins = (abs(i(vip3)) + abs(i(vin3)) + abs(i(vop3)) + abs(i(von3)))*1e9
meas tran ipmax max ipins from=1u to=2u
echo "ota3.powerdown_na = $&itot"
echo "ota3.pin_leakage_na = $&ipmax"
meas tran io avg i(vo4) from=1u to=2u
meas tran ic avg i(vc4) from=1u to=2u
meas tran ipin avg i(vip4) from=1u to=2u
let itot = -(io + ic)*1e9
let ipins = (abs(i(vip4)) + abs(i(vin4)) + abs(i(vop4)) + abs(i(von4)))*1e9
meas tran ipmax max ipins from=1u to=2u
echo "ota4.powerdown_na = $&itot"
echo "ota4.pin_leakage_na = $&ipmax"
meas tran io avg i(vo5) from=1u to=2u
meas tran ic avg i(vc5) from=1u to=2u
meas tran ipin avg i(vip5) from=1u to=2u
let itot = -(io + ic)*1e9
let ipins = (abs(i(vip5)) + abs(i(vin5)) + abs(i(vop5)) + abs(i(von5)))*1e9
meas tran ipmax max ipins from=1u to=2u
echo "ota5.powerdown_na = $&itot"
echo "ota5.pin_leakage_na = $&ipmax"
.endc

.end

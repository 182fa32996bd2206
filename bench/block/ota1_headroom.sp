ota1_headroom saturation margins of the ota1 first stage
* ==============================================================================
* ota1_headroom.sp   Saturation margins of OTA1 at the corner
* ==============================================================================

* Bias pin currents relative to the 5 uA of the bias block. A bias whose gm
* follows the resistors gives about 0.7 at slow_cold and 1.4 at fast_hot.
.param ibscale = 1
.param code = 3

* ------------------------------------------------------------------------------
* Supplies and code
* ------------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Ven   en   0    {vdd}
Venb  enb  0    0
Vcm   vcm  0    {vdd/2}
Vt2   t2   0    {vdd*floor(code/4)}
Vt1   t1   0    {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0   t0   0    {vdd*(code - 2*floor(code/2))}

* ------------------------------------------------------------------------------
* OTA1 and CMFB1 with the resistors of the filter on the outputs
* ------------------------------------------------------------------------------
Xota1 vcm vcm op on cmc bo en enb t2 t1 t0 vdd 0 ota1
Xcm1  op on vcm cmc bc en enb vdd 0 cmfb1
Ibo   bo   0    {5u*ibscale}
Ibc   bc   0    {5u*ibscale}
Rlp1  op   vcm  7.81k
Rln1  on   vcm  7.81k
Rlp2  op   vcm  14.93k
Rln2  on   vcm  14.93k

.control
set num_threads=1
op

* VDS - VDSAT of each first-stage device, in mV
let m0 = 1000*(abs(@m.xota1.xm0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xm0.msky130_fd_pr__nfet_01v8[vdsat]))
let m1 = 1000*(abs(@m.xota1.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
let m2 = 1000*(abs(@m.xota1.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
let m3 = 1000*(abs(@m.xota1.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xm11.msky130_fd_pr__nfet_01v8[vdsat]))
let m4 = 1000*(abs(@m.xota1.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xm12.msky130_fd_pr__nfet_01v8[vdsat]))
let m5 = 1000*(abs(@m.xota1.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xm3.msky130_fd_pr__pfet_01v8[vdsat]))
let m6 = 1000*(abs(@m.xota1.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota1.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
let m7 = 1000*(abs(@m.xota1.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xm9.msky130_fd_pr__nfet_01v8[vdsat]))
let m8 = 1000*(abs(@m.xota1.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota1.xm10.msky130_fd_pr__nfet_01v8[vdsat]))
compose margins values $&m0 $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8
let mmin = vecmin(margins)
echo "ota1.margin_tail_mv = $&m0"
echo "ota1.margin_pair_p_mv = $&m1"
echo "ota1.margin_pair_n_mv = $&m2"
echo "ota1.margin_cascode_p_mv = $&m3"
echo "ota1.margin_cascode_n_mv = $&m4"
echo "ota1.margin_load_p_mv = $&m5"
echo "ota1.margin_load_n_mv = $&m6"
echo "ota1.margin_startup_p_mv = $&m7"
echo "ota1.margin_startup_n_mv = $&m8"
echo "ota1.margin_min_mv = $&mmin"

* bias points
let itail = 1e6*@m.xota1.xm0.msky130_fd_pr__nfet_01v8[id]
let vtail = v(xota1.tail)
let vpair = v(xota1.xp) - v(xota1.tail)
let vcas = v(xota1.gp) - v(xota1.xp)
let vgp = v(xota1.gp)
let vcmc = v(cmc)
let isupply = -1e6*i(vdd)
let cmerr = 1000*((v(op) + v(on))/2 - v(vcm))
echo "ota1.tail_ua = $&itail"
echo "ota1.tail_v = $&vtail"
echo "ota1.pair_vds_v = $&vpair"
echo "ota1.cascode_vds_v = $&vcas"
echo "ota1.first_stage_out_v = $&vgp"
echo "ota1.cmc_v = $&vcmc"
echo "ota1.supply_ua = $&isupply"
echo "ota1.op_cm_error_mv = $&cmerr"
.endc

.end

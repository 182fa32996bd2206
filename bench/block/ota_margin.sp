ota_margin first-stage saturation margins of ota2 to ota4 against the bias current
* ==============================================================================
* ota_margin.sp      First-stage VDS - VDSAT of OTA2 to OTA4
* ==============================================================================

.param ibscale = 1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd   vdd  0    {vdd}
Ven   en   0    {vdd}
Venb  enb  0    0
Vcm   vcm  0    {vdd/2}

* ------------------------------------------------------------------------------
* OTAs with their CMFB and the filter's resistive loads, inputs at VCM
* ------------------------------------------------------------------------------
* The bias pins carry ibscale times the nominal 5 uA, as a bias that tracks
* the resistors gives at the corners (0.7 at slow_cold, 1.4 at fast_hot).
Xota2 vcm vcm op2 on2 cmc2 bo2 en enb 0 vdd vdd vdd 0 ota2
Xcm2  op2 on2 vcm cmc2 bc2 en enb 0 vdd 0 cmfb2
Ibo2  bo2  0    {5u*ibscale}
Ibc2  bc2  0    {5u*ibscale}
Rlp21 op2 vcm 4.332k
Rln21 on2 vcm 4.332k
Rlp22 op2 vcm 14.9k
Rln22 on2 vcm 14.9k

Xota3 vcm vcm op3 on3 cmc3 bo3 en enb 0 vdd vdd vdd 0 ota3
Xcm3  op3 on3 vcm cmc3 bc3 en enb 0 vdd 0 cmfb2
Ibo3  bo3  0    {5u*ibscale}
Ibc3  bc3  0    {5u*ibscale}
Rlp31 op3 vcm 7.508k
Rln31 on3 vcm 7.508k
Rlp32 op3 vcm 14.92k
Rln32 on3 vcm 14.92k

Xota4 vcm vcm op4 on4 cmc4 bo4 en enb 0 vdd vdd vdd 0 ota4
Xcm4  op4 on4 vcm cmc4 bc4 en enb 0 vdd 0 cmfb2
Ibo4  bo4  0    {5u*ibscale}
Ibc4  bc4  0    {5u*ibscale}
Rlp41 op4 vcm 12.6k
Rln41 on4 vcm 12.6k
Rlp42 op4 vcm 68.6k
Rln42 on4 vcm 68.6k

.control
set num_threads=1

* margins in mV, each first-stage device and the least of each OTA
* Figure names are joined from variables, because a character after a variable
* name would be read as part of it.
set dot = _
set ib = ib
set each = margin_mv
set least = margin_min_mv
foreach share 070 100 140
  let ratio = $share / 100
  alterparam ibscale = $&ratio
  reset
  op
  foreach ota 2 3 4
    let lowest = 1e3
    foreach dev xm0 xm1 xm2 xm11 xm12 xm13 xm9 xm10
      let m = 1e3 * (@m.xota{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xota{$ota}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
      echo "ota$ota$dot$ib$share$dot$dev$dot$each = $&m"
      if m < lowest
        let lowest = m
      end
    end
    foreach dev xm3 xm4
      let m = 1e3 * (@m.xota{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xota{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      echo "ota$ota$dot$ib$share$dot$dev$dot$each = $&m"
      if m < lowest
        let lowest = m
      end
    end
    echo "ota$ota$dot$ib$share$dot$least = $&lowest"
  end
end
.endc

.end

* ==============================================================================
* ota2.sp            Two-stage Miller OTA of integrator 2
* ==============================================================================

.subckt ota2 inp inn outp outn cmc bias en enb t2 t1 t0 vdd vss

* bias reference
XMB1   bias  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=5      nf=2   ad=0.725   as=1.45    pd=3.08    ps=6.16    $ takes the 5 uA from the bias pin
XMB2   nb    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 2.5 uA into the tail reference
XMB3   ns    np    vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=4      nf=2   ad=0.58    as=1.16    pd=4.58    ps=9.16     $ 2.5 uA into the sink reference, twice XMB8 at its finger width
XMB4   rt    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=10.5   nf=2   ad=1.5225  as=3.045   pd=5.58    ps=11.16   $ tail reference, 40 uA at tt
XMR1   nb    inp   rt    vss  sky130_fd_pr__nfet_01v8 L=1.5  W=6.75   nf=1   ad=1.9575  as=1.9575  pd=14.08   ps=14.08   $ half-pair replica at the pair's density: XMB4 sees the tail's VDS
XMR2   nb    inn   rt    vss  sky130_fd_pr__nfet_01v8 L=1.5  W=6.75   nf=1   ad=1.9575  as=1.9575  pd=14.08   ps=14.08
XMB5   ns    ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 0.6 uA/sq sets the output sinks
XMB7   np    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=5      nf=1   ad=1.45    as=1.45    pd=10.58   ps=10.58    $ half the tail reference, so that the sinks follow the tail
XMB8   np    np    vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMB9   na    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58     $ 2 uA into a gate level of the start-up pair's own
XMB10  na    na    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58    $ nb's density; nb itself would couple the tail node into the tail gate

* input pair
XM1    xp    inp   tail  vss  sky130_fd_pr__nfet_01v8 L=1.5  W=105    nf=10  ad=15.225  as=18.27   pd=55.4    ps=66.48   $ 0.28 uA/sq, long for flicker noise
XM2    xn    inn   tail  vss  sky130_fd_pr__nfet_01v8 L=1.5  W=105    nf=10  ad=15.225  as=18.27   pd=55.4    ps=66.48  
XM0    tail  nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=160    nf=32  ad=23.2    as=24.65   pd=89.28   ps=94.86   $ 40 uA, VDS near 0.15 V at slow_cold

* input cascode
XM11   gp    ncas  xp    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=50     nf=5   ad=8.7     as=8.7     pd=31.74   ps=31.74   $ 0.20 uA/sq
XM12   gn    ncas  xn    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=50     nf=5   ad=8.7     as=8.7     pd=31.74   ps=31.74  
XM13   ncas  ncas  tail  vss  sky130_fd_pr__nfet_01v8 L=4    W=1.15   nf=1   ad=0.3335  as=0.3335  pd=2.88    ps=2.88    $ pair and cascode keep 60 mV at slow_cold from 0.7 to 1.4 times the bias
XMB6   ncas  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ about 1 uA into the cascode bias diode

* first-stage loads
XM3    gp    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1.15 W=50     nf=4   ad=7.25    as=10.875  pd=26.16   ps=39.24   $ 20 uA, 4.0x the CMFB diode at tt, L 1.15 for in-place gain
XM4    gn    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1.15 W=50     nf=4   ad=7.25    as=10.875  pd=26.16   ps=39.24  

* start-up sinks
XM9    gp    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 0.5 uA pulls the second stage on while the pair is off
XM10   gn    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  
XM31   gp    na    tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16    $ off while the pair conducts, takes the tail when the inputs are low
XM32   gn    na    tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16  

* output stage
XM5    outp  gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=110    nf=11  ad=17.4    as=17.4    pd=63.48   ps=63.48     $ 130 uA at rest
XM6    outn  gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=110    nf=11  ad=17.4    as=17.4    pd=63.48   ps=63.48
XM7    outp  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=36     nf=18  ad=5.22    as=5.8     pd=23.22   ps=25.8      $ fixed 46 uA, 0.35 of the sink
XM8    outn  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=36     nf=18  ad=5.22    as=5.8     pd=23.22   ps=25.8

* class-AB sinks
* The rest of each sink mirrors a tenth of the other side's PMOS, so the sink
* grows as the other output drives harder. The stage's common-mode gain is
* about 0.35 of the differential one, and Iq is XM7's current over 0.35.
* Channel-length modulation of the replica and its mirror raises that ratio
* above the width ratio, so XM25 was sized from the operating point.
XM21   rp    gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=11     nf=1   ad=3.19    as=3.19    pd=22.58   ps=22.58     $ replica of XM6 at a tenth
XM22   rn    gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=11     nf=1   ad=3.19    as=3.19    pd=22.58   ps=22.58
XM23   rp    rp    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=10     nf=5   ad=1.74    as=1.74    pd=7.74    ps=7.74
XM24   rn    rn    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=10     nf=5   ad=1.74    as=1.74    pd=7.74    ps=7.74
XM25   outp  rp    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=62     nf=31  ad=9.28    as=9.28    pd=41.28   ps=41.28     $ 0.65 of the sink at rest
XM26   outn  rn    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=62     nf=31  ad=9.28    as=9.28    pd=41.28   ps=41.28

* Miller compensation, switched with the code as the integrating capacitors
XR1    gp    zp    vss   sky130_fd_pr__res_high_po_1p41 L=7.51                                                       $ 2.00 kOhm, the zero for the class-AB gm of the output
XR2    gn    zn    vss   sky130_fd_pr__res_high_po_1p41 L=7.51
XC1    zp    outp  sky130_fd_pr__cap_mim_m3_1 W=25.81 L=25.81                                                        $ fixed 60/80 of Cc0 = 1.800 pF, Cc0 1.70 pF left 57.1 deg at fast_cold, code 0
XC2    zn    outn  sky130_fd_pr__cap_mim_m3_1 W=25.81 L=25.81

* bit 0, 7/80 of Cc0, one plate of 158 fF
XMI0P  tb0   t0    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L 0.5 holds off vdd while the bit is selected
XMI0N  tb0   t0    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS0P  zp    t0    c0p   w0p  sky130_fd_pr__nfet_01v8 L=0.15 W=0.65   nf=1   ad=0.1885  as=0.1885  pd=1.88    ps=1.88    $ select switch, 0.65 um a plate, the Ron C of OTA3's bits
XMW0P  w0p   t0    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV0P  w0p   tb0   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK0P  c0p   tb0   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ parks the idle plate on the output
XMH0P  c0p   t0    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC0P0  c0p   outp  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XMS0N  zn    t0    c0n   w0n  sky130_fd_pr__nfet_01v8 L=0.15 W=0.65   nf=1   ad=0.1885  as=0.1885  pd=1.88    ps=1.88
XMW0N  w0n   t0    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV0N  w0n   tb0   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK0N  c0n   tb0   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMH0N  c0n   t0    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC0N0  c0n   outn  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71

* bit 1, 14/80 of Cc0, two plates of 158 fF
XMI1P  tb1   t1    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L 0.5 holds off vdd while the bit is selected
XMI1N  tb1   t1    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS1P  zp    t1    c1p   w1p  sky130_fd_pr__nfet_01v8 L=0.15 W=1.3    nf=2   ad=0.1885  as=0.377   pd=1.88    ps=3.76    $ select switch, 0.65 um a plate, the Ron C of OTA3's bits
XMW1P  w1p   t1    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV1P  w1p   tb1   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK1P  c1p   tb1   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ parks the idle plate on the output
XMH1P  c1p   t1    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC1P0  c1p   outp  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC1P1  c1p   outp  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XMS1N  zn    t1    c1n   w1n  sky130_fd_pr__nfet_01v8 L=0.15 W=1.3    nf=2   ad=0.1885  as=0.377   pd=1.88    ps=3.76
XMW1N  w1n   t1    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV1N  w1n   tb1   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK1N  c1n   tb1   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMH1N  c1n   t1    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC1N0  c1n   outn  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC1N1  c1n   outn  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71

* bit 2, 28/80 of Cc0, four plates of 158 fF
XMI2P  tb2   t2    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L 0.5 holds off vdd while the bit is selected
XMI2N  tb2   t2    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS2P  zp    t2    c2p   w2p  sky130_fd_pr__nfet_01v8 L=0.15 W=2.6    nf=4   ad=0.377   as=0.5655  pd=3.76    ps=5.64    $ select switch, 0.65 um a plate, the Ron C of OTA3's bits
XMW2P  w2p   t2    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV2P  w2p   tb2   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK2P  c2p   tb2   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ parks the idle plate on the output
XMH2P  c2p   t2    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2P0  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC2P1  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC2P2  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC2P3  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XMS2N  zn    t2    c2n   w2n  sky130_fd_pr__nfet_01v8 L=0.15 W=2.6    nf=4   ad=0.377   as=0.5655  pd=3.76    ps=5.64
XMW2N  w2n   t2    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV2N  w2n   tb2   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK2N  c2n   tb2   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMH2N  c2n   t2    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2N0  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC2N1  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC2N2  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71
XC2N3  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=8.71 L=8.71

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS3    ns    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS4    gp    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS5    gn    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS6    ncas  enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   

.ends ota2

* ==============================================================================
* ota3.sp            Two-stage Miller OTA of integrator 3
* ==============================================================================

.subckt ota3 inp inn outp outn cmc bias en enb t2 t1 t0 vdd vss

* bias reference
XMB1   bias  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=5      nf=2   ad=0.725   as=1.45    pd=3.08    ps=6.16    $ takes the 5 uA from the bias pin
XMB2   nb    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 2.5 uA into the tail reference
XMB3   ns    np    vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=4      nf=2   ad=0.58    as=1.16    pd=4.58    ps=9.16     $ 2.5 uA into the sink reference, twice XMB8 at its finger width
XMB4   rt    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=10.5   nf=2   ad=1.5225  as=3.045   pd=5.58    ps=11.16   $ tail reference, 40 uA at tt
XMR1   nb    inp   rt    vss  sky130_fd_pr__nfet_01v8 L=2.1  W=9.2    nf=1   ad=2.668   as=2.668   pd=19.98   ps=19.98   $ half-pair replica at the pair's density: XMB4 sees the tail's VDS
XMR2   nb    inn   rt    vss  sky130_fd_pr__nfet_01v8 L=2.1  W=9.2    nf=1   ad=2.668   as=2.668   pd=19.98   ps=19.98
XMB5   ns    ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 0.6 uA/sq sets the output sinks
XMB7   np    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=5      nf=1   ad=1.45    as=1.45    pd=10.58   ps=10.58    $ half the tail reference, so that the sinks follow the tail
XMB8   np    np    vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMB9   na    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58     $ 2 uA into a gate level of the start-up pair's own
XMB10  na    na    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58    $ nb's density; nb itself would couple the tail node into the tail gate

* input pair
XM1    xp    inp   tail  vss  sky130_fd_pr__nfet_01v8 L=2.1  W=147    nf=14  ad=21.315  as=24.36   pd=77.56   ps=88.64   $ 0.28 uA/sq, twice the area for flicker noise
XM2    xn    inn   tail  vss  sky130_fd_pr__nfet_01v8 L=2.1  W=147    nf=14  ad=21.315  as=24.36   pd=77.56   ps=88.64  
XM0    tail  nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=160    nf=32  ad=23.2    as=24.65   pd=89.28   ps=94.86   $ 40 uA, VDS near 0.15 V at slow_cold

* input cascode
XM11   gp    ncas  xp    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=50     nf=5   ad=8.7     as=8.7     pd=31.74   ps=31.74   $ 0.20 uA/sq
XM12   gn    ncas  xn    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=50     nf=5   ad=8.7     as=8.7     pd=31.74   ps=31.74  
XM13   ncas  ncas  tail  vss  sky130_fd_pr__nfet_01v8 L=4    W=1.15   nf=1   ad=0.3335  as=0.3335  pd=2.88    ps=2.88    $ pair and cascode keep 60 mV at slow_cold from 0.7 to 1.4 times the bias
XMB6   ncas  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ about 1 uA into the cascode bias diode

* first-stage loads
XM3    gp    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=40     nf=4   ad=5.8     as=8.7     pd=21.16   ps=31.74   $ 20 uA, 4.0x the CMFB diode
XM4    gn    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=40     nf=4   ad=5.8     as=8.7     pd=21.16   ps=31.74  

* start-up sinks
XM9    gp    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 0.5 uA pulls the second stage on while the pair is off
XM10   gn    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  
XM31   gp    na    tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16    $ off while the pair conducts, takes the tail when the inputs are low
XM32   gn    na    tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16  

* output stage
XM5    outp  gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=80     nf=8   ad=11.6    as=14.5    pd=42.32   ps=52.9      $ 94 uA at rest
XM6    outn  gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=80     nf=8   ad=11.6    as=14.5    pd=42.32   ps=52.9
XM7    outp  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=26     nf=13  ad=4.06    as=4.06    pd=18.06   ps=18.06     $ fixed 33 uA, 0.35 of the sink
XM8    outn  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=26     nf=13  ad=4.06    as=4.06    pd=18.06   ps=18.06

* class-AB sinks
* The rest of each sink mirrors a tenth of the other side's PMOS, so the sink
* grows as the other output drives harder. The stage's common-mode gain is
* about 0.35 of the differential one, and Iq is XM7's current over 0.35.
* Channel-length modulation of the replica and its mirror raises that ratio
* above the width ratio, so XM25 was sized from the operating point.
XM21   rp    gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58     $ replica of XM6 at a tenth
XM22   rn    gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58
XM23   rp    rp    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=8      nf=4   ad=1.16    as=1.74    pd=5.16    ps=7.74
XM24   rn    rn    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=8      nf=4   ad=1.16    as=1.74    pd=5.16    ps=7.74
XM25   outp  rp    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=48     nf=24  ad=6.96    as=7.54    pd=30.96   ps=33.54     $ 0.65 of the sink at rest
XM26   outn  rn    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=48     nf=24  ad=6.96    as=7.54    pd=30.96   ps=33.54

* Miller compensation, switched with the code as the integrating capacitors
XR1    gp    zp    vss   sky130_fd_pr__res_high_po_1p41 L=7.51                                                       $ 2.00 kOhm, the zero for the class-AB gm of the output
XR2    gn    zn    vss   sky130_fd_pr__res_high_po_1p41 L=7.51
XC1    zp    outp  sky130_fd_pr__cap_mim_m3_1 W=31.68 L=31.68                                        $ fixed 60/80 of Cc0 = 2.700 pF
XC2    zn    outn  sky130_fd_pr__cap_mim_m3_1 W=31.68 L=31.68

* bit 0, 7/80 of Cc0
XMI0P  tb0   t0    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L 0.5 holds off vdd while the bit is selected
XMI0N  tb0   t0    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS0P  zp    t0    c0p   w0p  sky130_fd_pr__nfet_01v8 L=0.15 W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ select switch, width follows the capacitor
XMW0P  w0p   t0    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV0P  w0p   tb0   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK0P  c0p   tb0   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ parks the idle plate on the output
XMH0P  c0p   t0    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC0P0  c0p   outp  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XMS0N  zn    t0    c0n   w0n  sky130_fd_pr__nfet_01v8 L=0.15 W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XMW0N  w0n   t0    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV0N  w0n   tb0   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK0N  c0n   tb0   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMH0N  c0n   t0    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC0N0  c0n   outn  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62

* bit 1, 14/80 of Cc0
XMI1P  tb1   t1    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L 0.5 holds off vdd while the bit is selected
XMI1N  tb1   t1    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS1P  zp    t1    c1p   w1p  sky130_fd_pr__nfet_01v8 L=0.15 W=2      nf=2   ad=0.29    as=0.58    pd=2.58    ps=5.16    $ select switch, width follows the capacitor
XMW1P  w1p   t1    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV1P  w1p   tb1   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK1P  c1p   tb1   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ parks the idle plate on the output
XMH1P  c1p   t1    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC1P0  c1p   outp  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC1P1  c1p   outp  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XMS1N  zn    t1    c1n   w1n  sky130_fd_pr__nfet_01v8 L=0.15 W=2      nf=2   ad=0.29    as=0.58    pd=2.58    ps=5.16
XMW1N  w1n   t1    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV1N  w1n   tb1   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK1N  c1n   tb1   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMH1N  c1n   t1    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC1N0  c1n   outn  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC1N1  c1n   outn  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62

* bit 2, 28/80 of Cc0
XMI2P  tb2   t2    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ L 0.5 holds off vdd while the bit is selected
XMI2N  tb2   t2    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS2P  zp    t2    c2p   w2p  sky130_fd_pr__nfet_01v8 L=0.15 W=4      nf=4   ad=0.58    as=0.87    pd=5.16    ps=7.74    $ select switch, width follows the capacitor
XMW2P  w2p   t2    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV2P  w2p   tb2   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK2P  c2p   tb2   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ parks the idle plate on the output
XMH2P  c2p   t2    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2P0  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC2P1  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC2P2  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC2P3  c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XMS2N  zn    t2    c2n   w2n  sky130_fd_pr__nfet_01v8 L=0.15 W=4      nf=4   ad=0.58    as=0.87    pd=5.16    ps=7.74
XMW2N  w2n   t2    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMV2N  w2n   tb2   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMK2N  c2n   tb2   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMH2N  c2n   t2    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2N0  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC2N1  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC2N2  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62
XC2N3  c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=10.62 L=10.62

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS3    ns    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS4    gp    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS5    gn    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS6    ncas  enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   

.ends ota3

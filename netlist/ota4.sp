* ==============================================================================
* ota4.sp            Two-stage Miller OTA of integrator 4
* ==============================================================================

.subckt ota4 inp inn outp outn cmc bias en enb vdd vss

* bias reference
XMB1   bias  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=5      nf=2   ad=0.725   as=1.45    pd=3.08    ps=6.16    $ takes the 5 uA from the bias pin
XMB2   nb    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 2.5 uA into the tail reference
XMB3   ns    np    vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=4      nf=2   ad=0.58    as=1.16    pd=4.58    ps=9.16     $ 2.5 uA into the sink reference, twice XMB8 at its finger width
XMB4   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=10     nf=2   ad=1.45    as=2.9     pd=5.58    ps=11.16   $ 0.25 uA/sq, weak inversion like the tail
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
XM3    gp    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=40     nf=4   ad=5.8     as=8.7     pd=21.16   ps=31.74   $ 20 uA, 4.0x the CMFB diode
XM4    gn    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=40     nf=4   ad=5.8     as=8.7     pd=21.16   ps=31.74  

* start-up sinks
XM9    gp    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 0.5 uA pulls the second stage on while the pair is off
XM10   gn    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  
XM31   gp    na    tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16    $ off while the pair conducts, takes the tail when the inputs are low
XM32   gn    na    tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16  

* output stage
XM5    outp  gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=44     nf=4   ad=6.38    as=9.57    pd=23.16   ps=34.74     $ 60 uA at rest
XM6    outn  gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=44     nf=4   ad=6.38    as=9.57    pd=23.16   ps=34.74
XM7    outp  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=16     nf=8   ad=2.32    as=2.9     pd=10.32   ps=12.9      $ fixed 21 uA, 0.35 of the sink
XM8    outn  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=16     nf=8   ad=2.32    as=2.9     pd=10.32   ps=12.9

* class-AB sinks
* The rest of each sink mirrors a tenth of the other side's PMOS, so the sink
* grows as the other output drives harder. The stage's common-mode gain is
* about 0.35 of the differential one, and Iq is XM7's current over 0.35.
* Channel-length modulation of the replica and its mirror raises that ratio
* above the width ratio, so XM25 was sized from the operating point.
XM21   rp    gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=4.4    nf=1   ad=1.276   as=1.276   pd=9.38    ps=9.38      $ replica of XM6 at a tenth
XM22   rn    gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=4.4    nf=1   ad=1.276   as=1.276   pd=9.38    ps=9.38
XM23   rp    rp    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=4      nf=2   ad=0.58    as=1.16    pd=2.58    ps=5.16
XM24   rn    rn    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=4      nf=2   ad=0.58    as=1.16    pd=2.58    ps=5.16
XM25   outp  rp    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=22     nf=11  ad=3.48    as=3.48    pd=15.48   ps=15.48     $ 0.65 of the sink at rest
XM26   outn  rn    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=22     nf=11  ad=3.48    as=3.48    pd=15.48   ps=15.48

* Miller compensation
XR1    gp    zp    vss   sky130_fd_pr__res_high_po_1p41 L=9.65                                                       $ 2.50 kOhm, the zero for the class-AB gm of the output
XR2    gn    zn    vss   sky130_fd_pr__res_high_po_1p41 L=9.65
XC1    zp    outp  sky130_fd_pr__cap_mim_m3_1 W=30.68 L=30.68                                                          $ 1.9 pF, 1.6 pF left 51 deg in place at fast_cold
XC2    zn    outn  sky130_fd_pr__cap_mim_m3_1 W=30.68 L=30.68

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS3    ns    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS4    gp    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS5    gn    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS6    ncas  enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   

.ends ota4

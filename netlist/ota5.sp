* ==============================================================================
* ota5.sp            Two-stage Miller OTA of integrator 5
* ==============================================================================

.subckt ota5 inp inn outp outn cmc bias en enb vdd vss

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
XM13   ncas  ncas  tail  vss  sky130_fd_pr__nfet_01v8 L=4    W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ dense diode, the pair keeps about 0.12 V of VDS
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
XM5    outp  gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=20     nf=2   ad=2.9     as=5.8     pd=10.58   ps=21.16   $ 20 uA at 0.50 uA/sq
XM6    outn  gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=20     nf=2   ad=2.9     as=5.8     pd=10.58   ps=21.16  
XM7    outp  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=16     nf=8   ad=2.32    as=2.9     pd=10.32   ps=12.9    $ class A, above the 10 uA peak
XM8    outn  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=16     nf=8   ad=2.32    as=2.9     pd=10.32   ps=12.9   

* Miller compensation
XR1    gp    zp    vss   sky130_fd_pr__res_high_po_0p69 L=16.86                                                        $ 8.50 kOhm puts the zero near the output pole
XR2    gn    zn    vss   sky130_fd_pr__res_high_po_0p69 L=16.86
XC1    zp    outp  sky130_fd_pr__cap_mim_m3_1 W=35.4 L=35.4                                                            $ 5.0 pF in two plates sets wt = gm1/Cc
XC2    zp    outp  sky130_fd_pr__cap_mim_m3_1 W=35.4 L=35.4
XC3    zn    outn  sky130_fd_pr__cap_mim_m3_1 W=35.4 L=35.4
XC4    zn    outn  sky130_fd_pr__cap_mim_m3_1 W=35.4 L=35.4

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS3    ns    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS4    gp    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS5    gn    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS6    ncas  enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   

.ends ota5

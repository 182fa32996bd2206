* ==============================================================================
* ota1.sp            Two-stage Miller OTA of integrator 1
* ==============================================================================

.subckt ota1 inp inn outp outn cmc bias en enb vdd vss

* bias reference
XMB1   bias  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=5      nf=2   ad=0.725   as=1.45    pd=3.08    ps=6.16    $ takes the 5 uA from the bias pin
XMB2   nb    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 2.5 uA into the tail reference
XMB3   ns    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58    $ 2.5 uA into the sink reference
XMB4   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=10     nf=2   ad=1.45    as=2.9     pd=5.58    ps=11.16   $ 0.25 uA/sq, weak inversion like the tail
XMB5   ns    ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 0.6 uA/sq sets the output sinks

* input pair
XM1    xp    inp   tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=240    nf=20  ad=34.8    as=38.28   pd=125.8   ps=138.38  $ 0.25 uA/sq, long for flicker noise
XM2    xn    inn   tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=240    nf=20  ad=34.8    as=38.28   pd=125.8   ps=138.38 
XM0    tail  nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=480    nf=96  ad=69.6    as=71.05   pd=267.84  ps=273.42  $ 120 uA, VDS near 0.15 V at slow_cold

* input cascode
XM11   gp    ncas  xp    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=150    nf=15  ad=23.2    as=23.2    pd=84.64   ps=84.64   $ 0.20 uA/sq
XM12   gn    ncas  xn    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=150    nf=15  ad=23.2    as=23.2    pd=84.64   ps=84.64  
XM13   ncas  ncas  tail  vss  sky130_fd_pr__nfet_01v8 L=4    W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ dense diode, the pair keeps about 0.12 V of VDS
XMB6   ncas  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ about 1 uA into the cascode bias diode

* first-stage loads
XM3    gp    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.75 W=90     nf=12  ad=13.05   as=15.225  pd=48.48   ps=56.56   $ 60 uA, 6.0x the CMFB diode
XM4    gn    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.75 W=90     nf=12  ad=13.05   as=15.225  pd=48.48   ps=56.56  

* start-up sinks
XM9    gp    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 0.5 uA pulls the second stage on while the pair is off
XM10   gn    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58  

* output stage
XM5    outp  gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=120    nf=12  ad=17.4    as=20.3    pd=63.48   ps=74.06   $ 150 uA at 0.62 uA/sq
XM6    outn  gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=120    nf=12  ad=17.4    as=20.3    pd=63.48   ps=74.06  
XM7    outp  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=120    nf=60  ad=17.4    as=17.98   pd=77.4    ps=79.98   $ class A, above the 88 uA peak
XM8    outn  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=120    nf=60  ad=17.4    as=17.98   pd=77.4    ps=79.98  

* Miller compensation
XR1    gp    zp    vss   sky130_fd_pr__res_high_po_1p41 L=5.58                                                         $ 1.55 kOhm puts the zero near the output pole
XR2    gn    zn    vss   sky130_fd_pr__res_high_po_1p41 L=5.58
XC1    zp    outp  sky130_fd_pr__cap_mim_m3_1 W=29.75 L=29.75                                                          $ 3.5 pF in two plates: 3.1 pF left 50.5 deg on the extracted core at fast_cold
XC2    zp    outp  sky130_fd_pr__cap_mim_m3_1 W=29.75 L=29.75
XC3    zn    outn  sky130_fd_pr__cap_mim_m3_1 W=29.75 L=29.75
XC4    zn    outn  sky130_fd_pr__cap_mim_m3_1 W=29.75 L=29.75

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS3    ns    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS4    gp    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS5    gn    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS6    ncas  enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   

.ends ota1

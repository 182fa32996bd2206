* ==============================================================================
* ota1.sp            Two-stage Miller OTA of integrator 1
* ==============================================================================

.subckt ota1 inp inn outp outn cmc bias en enb t2 t1 t0 vdd vss

* bias reference
XMB1   bias  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=5      nf=2   ad=0.725   as=1.45    pd=3.08    ps=6.16         $ takes the 5 uA from the bias pin
XMB2   nb    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58         $ 2.5 uA into the tail reference
XMB3   ns    np    vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=4      nf=2   ad=0.58    as=1.16    pd=4.58    ps=9.16         $ 2.5 uA into the sink reference, twice XMB8 at its finger width
XMB4   rt    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=10.5   nf=2   ad=1.5225  as=3.045   pd=5.58    ps=11.16        $ tail reference, 190 uA at tt
XMR1   nb    inp   rt    vss  sky130_fd_pr__nfet_01v8 L=1    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58        $ half-pair replica at the pair's density: XMB4 sees the tail's VDS
XMR2   nb    inn   rt    vss  sky130_fd_pr__nfet_01v8 L=1    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58
XMB5   ns    ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMB7   np    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=5.2    nf=1   ad=1.508   as=1.508   pd=10.98   ps=10.98        $ just over half the tail reference, which keeps the sink current of before at slow_cold
XMB8   np    np    vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58

* input pair
XM1    xp    inp   tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=600    nf=50  ad=87      as=90.48   pd=314.5   ps=327.1        $ 0.16 uA/sq; the gate area loads the summing node, which costs loop margin
XM2    xn    inn   tail  vss  sky130_fd_pr__nfet_01v8 L=1    W=600    nf=50  ad=87      as=90.48   pd=314.5   ps=327.1
XM0    tail  nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=800    nf=160 ad=116     as=117.4   pd=446.4   ps=452          $ 190 uA at tt

* input cascode
XM11   gp    ncas  xp    vss  sky130_fd_pr__nfet_01v8 L=0.35 W=200    nf=20  ad=29      as=31.9    pd=105.8   ps=116.4        $ short, so that the pair node stays fast
XM12   gn    ncas  xn    vss  sky130_fd_pr__nfet_01v8 L=0.35 W=200    nf=20  ad=29      as=31.9    pd=105.8   ps=116.4
XM13   ncas  ncas  tail  vss  sky130_fd_pr__nfet_01v8 L=4    W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58         $ dense diode, the pair keeps about 0.13 V of VDS at slow_cold
XMB6   ncas  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58         $ about 1 uA into the cascode bias diode

* first-stage loads
XM3    gp    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.75 W=142    nf=16  ad=20.59   as=23.16   pd=75.64   ps=85.09        $ 95 uA, 6.5x the CMFB diode
XM4    gn    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.75 W=142    nf=16  ad=20.59   as=23.16   pd=75.64   ps=85.09

* start-up sinks
XM9    gp    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58        $ 0.5 uA pulls the second stage on while the pair is off
XM10   gn    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=8    W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58

* output stage
XM5    outp  gp    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=120    nf=12  ad=17.4    as=20.3    pd=63.48   ps=74.06        $ 150 uA at 1.25 uA/sq
XM6    outn  gn    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=120    nf=12  ad=17.4    as=20.3    pd=63.48   ps=74.06
XM7    outp  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=120    nf=60  ad=17.4    as=17.98   pd=77.4    ps=79.98        $ class A, above the 113 uA peak
XM8    outn  ns    vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=120    nf=60  ad=17.4    as=17.98   pd=77.4    ps=79.98

* Miller compensation
* Cc(code) = 9 pF (60 + 7 code)/80, the ratio of the integrating capacitor, so
* that with a bias whose gm follows the resistors wt/w0 holds over code and
* corners. Every bit switch sits on the nulling-resistor node, where the swing
* is small. An idle bit parks its plate on the output and returns its isolated
* p-well to vss, as in tune_cap.
XR1    gp    zp    vss   sky130_fd_pr__res_high_po_1p41 L=4        $ 1.19 kOhm
XR2    gn    zn    vss   sky130_fd_pr__res_high_po_1p41 L=4
XCF1   zp    outp  sky130_fd_pr__cap_mim_m3_1 W=40.92 L=40.92      $ fixed 6.75 pF in two plates; 9 pF of Cc0 keeps 60 deg at fast_cold, code 0
XCF2   zp    outp  sky130_fd_pr__cap_mim_m3_1 W=40.92 L=40.92
XCF3   zn    outn  sky130_fd_pr__cap_mim_m3_1 W=40.92 L=40.92
XCF4   zn    outn  sky130_fd_pr__cap_mim_m3_1 W=40.92 L=40.92

* bit 0, 0.79 pF
XMI0P  tb0   t0    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XMI0N  tb0   t0    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS0P  zp    t0    c0p   w0p  sky130_fd_pr__nfet_01v8 L=0.15 W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMW0PA w0p   t0    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMW0PS w0p   tb0   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP0PN c0p   tb0   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP0PP c0p   t0    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC0P   c0p   outp  sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69
XMS0N  zn    t0    c0n   w0n  sky130_fd_pr__nfet_01v8 L=0.15 W=2      nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
XMW0NA w0n   t0    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMW0NS w0n   tb0   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP0NN c0n   tb0   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP0NP c0n   t0    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC0N   c0n   outn  sky130_fd_pr__cap_mim_m3_1 W=19.69 L=19.69

* bit 1, 1.58 pF
XMI1P  tb1   t1    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XMI1N  tb1   t1    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS1P  zp    t1    c1p   w1p  sky130_fd_pr__nfet_01v8 L=0.15 W=4      nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58
XMW1PA w1p   t1    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMW1PS w1p   tb1   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP1PN c1p   tb1   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP1PP c1p   t1    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC1P   c1p   outp  sky130_fd_pr__cap_mim_m3_1 W=27.91 L=27.91
XMS1N  zn    t1    c1n   w1n  sky130_fd_pr__nfet_01v8 L=0.15 W=4      nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58
XMW1NA w1n   t1    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMW1NS w1n   tb1   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP1NN c1n   tb1   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP1NP c1n   t1    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC1N   c1n   outn  sky130_fd_pr__cap_mim_m3_1 W=27.91 L=27.91

* bit 2, 3.15 pF
XMI2P  tb2   t2    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XMI2N  tb2   t2    vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMS2P  zp    t2    c2p   w2p  sky130_fd_pr__nfet_01v8 L=0.15 W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58
XMW2PA w2p   t2    zp    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMW2PS w2p   tb2   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP2PN c2p   tb2   outp  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP2PP c2p   t2    outp  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2P   c2p   outp  sky130_fd_pr__cap_mim_m3_1 W=39.53 L=39.53
XMS2N  zn    t2    c2n   w2n  sky130_fd_pr__nfet_01v8 L=0.15 W=8      nf=1   ad=2.32    as=2.32    pd=16.58   ps=16.58
XMW2NA w2n   t2    zn    vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMW2NS w2n   tb2   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP2NN c2n   tb2   outn  vss  sky130_fd_pr__nfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP2NP c2n   t2    outn  vdd  sky130_fd_pr__pfet_01v8 L=0.15 W=0.42   nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XC2N   c2n   outn  sky130_fd_pr__cap_mim_m3_1 W=39.53 L=39.53

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XS3    ns    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XS4    gp    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XS5    gn    en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XS6    ncas  enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

.ends ota1

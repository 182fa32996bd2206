* ==============================================================================
* bias.sp            Cascoded bias distribution with power-down
* ==============================================================================
*
* Self-biased wide-swing cascode. IREF enters the cascode gate line (iref) and
* drops about 0.15 V across RB onto the mirror gate line (gn), which holds the
* drain of every mirror device near 0.15 V. Every mirror device is a 4/2 unit
* at 5 uA and the master holds two of them, so the output ratio does not
* depend on RB. Output compliance is about 0.2 V at slow_cold, because a PMOS
* diode load of 4/1 leaves the pin near 0.34 V there.
*
* The ready detector compares a 1/8 replica against 0.9 of a 1/8 tap taken at
* the head of the line. The replica gate sits behind RL and CL, so it always
* lags ib_ota1 and rdy can only rise after ib_ota1 has settled.

.subckt bias iref en enb rdy rst ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_ota5
+ ib_cm1 ib_cm2 ib_cm3 ib_cm4 ib_cm5 vdd vss

* enable inverter
XMEP  enb     en      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.15    W=6       nf=2      ad=0.87   as=1.74   pd=6.58   ps=13.16            $ 0.5 pF in under 5 ns at slow_cold
XMEN  enb     en      vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=3       nf=1      ad=0.87   as=0.87   pd=6.58   ps=6.58

* reference master
XRB   iref    gn      vss             sky130_fd_pr__res_high_po_0p35   L=14                                                                            $ about 15 kOhm, 0.15 V at 10 uA
XMCM  gn      iref    nm      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=8       nf=4      ad=1.16   as=1.74   pd=9.16   ps=13.74
XMMM  nm      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=8       nf=4      ad=1.16   as=1.74   pd=9.16   ps=13.74            $ two units, 10 uA

* power-down clamps
* The IREF clamp also sinks the reference source while EN is low.
XMDR  iref    enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDG  gn      enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDL  gl      enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDP  gp      en      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ L 0.5, off while enabled
XMDC  cmp     en      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ L 0.5, off while enabled

* detector tap
XMCT  gp      iref    nt      vss     sky130_fd_pr__nfet_01v8          L=1       W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMT  nt      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=4       W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ 1/8 unit, 0.625 uA

* CMFB outputs
XMC6  ib_cm1  iref    n6      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM6  n6      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC7  ib_cm2  iref    n7      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM7  n7      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC8  ib_cm3  iref    n8      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM8  n8      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC9  ib_cm4  iref    n9      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM9  n9      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC10 ib_cm5  iref    n10     vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM10 n10     gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16

* OTA outputs, ota1 last on the line
XMC5  ib_ota5 iref    n5      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM5  n5      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC4  ib_ota4 iref    n4      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM4  n4      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC3  ib_ota3 iref    n3      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM3  n3      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC2  ib_ota2 iref    n2      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM2  n2      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMC1  ib_ota1 iref    n1      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16
XMM1  n1      gn      vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=4       nf=2      ad=0.58   as=1.16   pd=4.58   ps=9.16

* replica lag
XRL   gn      gl      vss             sky130_fd_pr__res_high_po_0p35   L=200                                                                           $ about 190 kOhm
XMCL  vss     gl      vss     vss     sky130_fd_pr__nfet_01v8          L=15      W=15      nf=1      ad=4.35   as=4.35   pd=30.58  ps=30.58            $ about 2 pF, lag near 0.4 us

* ready comparator
XMCR  cmp     iref    nr      vss     sky130_fd_pr__nfet_01v8          L=1       W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMMR  nr      gl      vss     vss     sky130_fd_pr__nfet_01v8          L=4       W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ replica of the tap
XMPD  gp      gp      vdd     vdd     sky130_fd_pr__pfet_01v8          L=2       W=10      nf=10     ad=1.45   as=1.74   pd=12.9   ps=15.48
XMPC  cmp     gp      vdd     vdd     sky130_fd_pr__pfet_01v8          L=2       W=9       nf=9      ad=1.45   as=1.45   pd=12.9   ps=12.9             $ 0.9 of the tap sets the threshold

* ready and reset outputs
XMRP  rdy     cmp     vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ L 0.5 holds off vdd in power-down
XMRN  rdy     cmp     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=0.5     nf=1      ad=0.145  as=0.145  pd=1.58   ps=1.58
XMSP  rst     rdy     vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.15    W=2       nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSN  rst     rdy     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends bias

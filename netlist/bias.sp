* ==============================================================================
* bias.sp            Constant-gm bias distribution with power-down
* ==============================================================================
*
* The currents come from a beta multiplier on res_high_po, so the gm of a device
* at the core's density follows the filter resistors. Every output mirrors the
* core device directly on its own cascoded gate lines (ng, ncg), at the density
* of the OTA1 input pair, because a PMOS copy to a separate master moved by up
* to 2% over the corners. The core PMOS needs 1.2 to 1.3 V of VSG at ss and -40 C,
* which leaves no room for PMOS cascodes at 1.62 V.
*
* ib_ota1 instead copies the degenerated branch (XMK2, XMN2, XRC) whole, so its
* own threshold error is divided by gm/I plus the strip's 60 mV and not by gm/I
* alone, and XMN1's error no longer counts twice. K = 8 puts 60 mV rather than
* 40 mV across the strip at slow_cold, which shrinks the core's own offset.
*
* IREF only starts the core: a mirror of it pulls pg down until an eighth of the
* core current exceeds IREF/40, and it idles in its diode afterwards. The kick
* holds until the core carries 2 uA because the heavier lines of K = 8 delayed
* ready by 0.4 us when it ended at a quarter of that.
*
* The ready detector compares a replica PMOS, whose gate lags pg through RL and
* CL, against 0.9 of a tap taken without lag. cmp rises when the replica wins.
* Charge injected as the PMOS turn on pulls cmp low, towards not ready, and cmp
* is also held low while the kick runs.

.subckt bias iref en enb rdy rst ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_ota5
+ ib_cm1 ib_cm2 ib_cm3 ib_cm4 ib_cm5 vdd vss

* enable inverter
XMEP  enb     en      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.15    W=6       nf=2      ad=0.87   as=1.74   pd=6.58   ps=13.16            $ 0.5 pF in under 5 ns at slow_cold
XMEN  enb     en      vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=3       nf=1      ad=0.87   as=0.87   pd=6.58   ps=6.58

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

XMP1  pg      pg      vdd     vdd     sky130_fd_pr__pfet_01v8          L=4       W=20      nf=2      ad=2.9    as=5.8    pd=20.58  ps=41.16            $ 5 uA at tt
XMP2  ncg     pg      vdd     vdd     sky130_fd_pr__pfet_01v8          L=4       W=20      nf=2      ad=2.9    as=5.8    pd=20.58  ps=41.16
XR2   ncg     ng      vss             sky130_fd_pr__res_high_po_0p35   L=40                                                                            $ cascode bias, 0.17 to 0.25 V
XMK1  ng      ncg     s1      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMN1  s1      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74            $ 0.25 uA/sq, as the OTA1 pair
XMK2  pg      ncg     s2      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=128     nf=16     ad=18.56  as=20.88  pd=132.64 ps=149.22
XMN2  s2      ng      nr      vss     sky130_fd_pr__nfet_01v8          L=1       W=160     nf=32     ad=23.2   as=24.65  pd=169.28 ps=179.86           $ eight times XMN1
XRC   nr      vss     vss             sky130_fd_pr__res_high_po_5p73   L=258.5                                                                         $ 14.7 kOhm, the filter's strip width

* ------------------------------------------------------------------------------
* Start-up from IREF
* ------------------------------------------------------------------------------

XMR   iref    iref    vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=10      nf=2      ad=1.45   as=2.9    pd=10.58  ps=21.16
XMS1  sx      iref    vss     vss     sky130_fd_pr__nfet_01v8          L=8       W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ IREF/40
XMS2  sx      pg      vdd     vdd     sky130_fd_pr__pfet_01v8          L=4       W=2.5     nf=1      ad=0.725  as=0.725  pd=5.58   ps=5.58             $ an eighth of the core current
XMIP  sk      sx      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMIN  sk      sx      vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=0.42    nf=1      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMKA  pg      sk      nk      vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKB  nk      iref    vss     vss     sky130_fd_pr__nfet_01v8          L=2       W=8       nf=2      ad=1.16   as=2.32   pd=8.58   ps=17.16            $ 8 uA kick

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------

* The IREF clamp also sinks the reference source while EN is low.
XMDR  iref    enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDN  ncg     enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDG  ng      enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDT  gr      enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDC  cmp     enb     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDP  pg      en      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ L 0.5, off while enabled
XMDL  pl      en      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDS  sx      en      vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Ready detector
* ------------------------------------------------------------------------------

* tap and threshold
XMPT  gr      pg      vdd     vdd     sky130_fd_pr__pfet_01v8          L=8       W=32      nf=4      ad=4.64   as=6.96   pd=33.16  ps=49.74            $ 4 uA at tt
XMTD  gr      gr      vss     vss     sky130_fd_pr__nfet_01v8          L=8       W=8       nf=1      ad=2.32   as=2.32   pd=16.58  ps=16.58
XMTH  cmp     gr      vss     vss     sky130_fd_pr__nfet_01v8          L=8       W=7.2     nf=1      ad=2.088  as=2.088  pd=14.98  ps=14.98            $ 0.9 of the tap sets the threshold

* lagged replica
XRL   pg      pl      vss             sky130_fd_pr__res_high_po_0p35   L=200                                                                           $ about 190 kOhm
XMCL  vdd     pl      vdd     vdd     sky130_fd_pr__pfet_01v8          L=15      W=15      nf=1      ad=4.35   as=4.35   pd=30.58  ps=30.58            $ about 3.5 pF with the replica gate
XMPR  cmp     pl      vdd     vdd     sky130_fd_pr__pfet_01v8          L=8       W=32      nf=4      ad=4.64   as=6.96   pd=33.16  ps=49.74

* held low during the kick
* The capacitor keeps cmp below the inverter threshold while the supply ramps
* and sk is not yet defined: junction and gate coupling from the replica PMOS
* alone lift it to about 0.6 of VDD.
XMHC  cmp     sk      vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XCC   cmp     vss                     sky130_fd_pr__cap_mim_m3_1       W=6       L=6                                                                   $ 72 fF

* reset and ready outputs
XMAP  rst     cmp     vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.15    W=2       nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
XMAN  rst     cmp     vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=0.42    nf=1      ad=0.1218 as=0.1218 pd=1.42   ps=1.42             $ weak, so rst falls only for a clear cmp
XMBP  rdy     rst     vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.5     W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58             $ L 0.5 holds off vdd in power-down
XMBN  rdy     rst     vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=0.5     nf=1      ad=0.145  as=0.145  pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Outputs, copies of XMK1 and XMN1, ota1 last on the lines
* ------------------------------------------------------------------------------

XMC6  ib_cm1  ncg     n6      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM6  n6      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC7  ib_cm2  ncg     n7      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM7  n7      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC8  ib_cm3  ncg     n8      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM8  n8      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC9  ib_cm4  ncg     n9      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM9  n9      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC10 ib_cm5  ncg     n10     vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM10 n10     ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC5  ib_ota5 ncg     n5      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM5  n5      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC4  ib_ota4 ncg     n4      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM4  n4      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC3  ib_ota3 ncg     n3      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM3  n3      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
XMC2  ib_ota2 ncg     n2      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=16      nf=2      ad=2.32   as=4.64   pd=16.58  ps=33.16
XMM2  n2      ng      vss     vss     sky130_fd_pr__nfet_01v8          L=1       W=20      nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74
* ib_ota1, a copy of XMK2, XMN2 and XRC
XMC1  ib_ota1 ncg     n1      vss     sky130_fd_pr__nfet_01v8          L=0.5     W=128     nf=16     ad=18.56  as=20.88  pd=132.64 ps=149.22
XMM1  n1      ng      r1      vss     sky130_fd_pr__nfet_01v8          L=1       W=160     nf=32     ad=23.2   as=24.65  pd=169.28 ps=179.86
XRM1  r1      vss     vss             sky130_fd_pr__res_high_po_5p73   L=258.5                                                                         $ as XRC

.ends bias

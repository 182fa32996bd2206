* ==============================================================================
* dhoflf.sp          Fifth-order Chebyshev FLF low-pass filter, top cell
* ==============================================================================

.subckt dhoflf vdd vss inp inn outp outn vcm iref en t2 t1 t0

* bias, enable and ready
Xbias     iref en enb rdy rstbias ib1 ib2 ib3 ib4 ib5 ic1 ic2 ic3 ic4 ic5 vdd vss
+         bias

* reset release
* The reset switches let go only when the bias is ready and the CMFBs of
* integrators 2 to 5 have released cmok, so that the integrators start from
* zero with their output common modes near VCM. The pull-up conducts only
* while a CMFB holds the line.
XMUP      cmok    enb     vdd     vdd     sky130_fd_pr__pfet_01v8          L=8       W=0.42    nf=1      ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMRA      rst     rdy     vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.15    W=2       nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
XMRB      rst     cmok    vdd     vdd     sky130_fd_pr__pfet_01v8          L=0.15    W=2       nf=1      ad=0.58   as=0.58   pd=4.58   ps=4.58
XMRC      rst     rdy     rn      vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58
XMRD      rn      cmok    vss     vss     sky130_fd_pr__nfet_01v8          L=0.15    W=1       nf=1      ad=0.29   as=0.29   pd=2.58   ps=2.58

* integrators, output is x5
* Each OTA output (oxp, oxn) is a port of its own and is joined to the
* integrator output here, so that a loop probe can sit between them.
Xint1     inp inn x2p x2n x3p x3n x4p x4n outp outn x1p x1n x1p x1n s1p s1n
+         vcm ib1 ic1 en enb rst t2 t1 t0 vdd vss                integ1
Xint2     x2p x2n x2p x2n s2p s2n
+         vcm ib2 ic2 en enb rst cmok t2 t1 t0 vdd vss                integ2
Xint3     x3p x3n x3p x3n s3p s3n
+         vcm ib3 ic3 en enb rst cmok t2 t1 t0 vdd vss                integ3
Xint4     x4p x4n x4p x4n s4p s4n
+         vcm ib4 ic4 en enb rst cmok t2 t1 t0 vdd vss                integ4
Xint5     outp outn outp outn s5p s5n
+         vcm ib5 ic5 en enb rst cmok t2 t1 t0 vdd vss                integ5

* chain resistors, crossed
XR2P      x1p  s2p  vss sky130_fd_pr__res_high_po W=5.73 L=204.43 $ 11.67k
XR2N      x1n  s2n  vss sky130_fd_pr__res_high_po W=5.73 L=204.43
XR3P      x2p  s3p  vss sky130_fd_pr__res_high_po W=5.73 L=261.19 $ 14.89k, 1584 um2 for 0.05%
XR3N      x2n  s3n  vss sky130_fd_pr__res_high_po W=5.73 L=261.19
XR4P      x3p  s4p  vss sky130_fd_pr__res_high_po W=5.73 L=261.90 $ 14.93k
XR4N      x3n  s4n  vss sky130_fd_pr__res_high_po W=5.73 L=261.90
XR5P      x4p  s5p  vss sky130_fd_pr__res_high_po W=2.85 L=601.68 $ 68.78k
XR5N      x4n  s5n  vss sky130_fd_pr__res_high_po W=2.85 L=601.68

* estimated wiring
Xwire     x1p x1n x2p x2n x3p x3n x4p x4n outp outn s1p s1n s2p s2n s3p s3n
+         s4p s4n s5p s5n vss                                    wire_loads

.ends dhoflf

* ==============================================================================
* reset_switch.sp    Integrator reset transmission gate with body switching
* ==============================================================================
*
* The NMOS sits in an isolated p-well (deep n-well to vdd). Its well is tied to
* a while rst is high and to vss while rst is low. At slow_cold 1.62 V a plain
* well at vss leaves the gate about 2.6 uS/um at VCM, the tied well about 42 uS/um.

.subckt reset_switch a b rst vdd vss

* local inverter
XMIP  rstb  rst   vdd   vdd   sky130_fd_pr__pfet_01v8  L=0.5   W=1     nf=1  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ L 0.5 holds off vdd in power-down
XMIN  rstb  rst   vss   vss   sky130_fd_pr__nfet_01v8  L=0.15  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* switch pair
XMN   a     rst   b     well  sky130_fd_pr__nfet_01v8  L=0.15  W=40    nf=4  ad=5.8     as=8.7     pd=41.16  ps=61.74  $ 40 um sets about 500 ohm at VCM, slow_cold
XMP   b     rstb  a     vdd   sky130_fd_pr__pfet_01v8  L=0.15  W=24    nf=2  ad=3.48    as=6.96    pd=24.58  ps=49.16  $ carries the upper part of the range

* well switching
XMWA  well  rst   a     vss   sky130_fd_pr__nfet_01v8  L=0.15  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMWS  well  rstb  vss   vss   sky130_fd_pr__nfet_01v8  L=0.15  W=0.42  nf=1  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.ends reset_switch

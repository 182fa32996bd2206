* ==============================================================================
* cmfb1.sp           Common-mode feedback of integrator 1
* ==============================================================================

.subckt cmfb1 outp outn vcm cmc bias en enb vdd vss

* bias reference
XMB1   bias  bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=5      nf=2   ad=0.725   as=1.45    pd=3.08    ps=6.16    $ takes the 5 uA from the bias pin
XMB2   nb    bias  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725   as=0.725   pd=5.58    ps=5.58   
XMB3   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=10     nf=2   ad=1.45    as=2.9     pd=5.58    ps=11.16   $ 0.25 uA/sq like the OTA tails

* output averaging
XR1    outp  avg   vss   sky130_fd_pr__res_high_po_0p35 L=119.64                                                       $ 120 kOhm, over 20x the heaviest output load
XR2    outn  avg   vss   sky130_fd_pr__res_high_po_0p35 L=119.64
XC1    outp  avg   sky130_fd_pr__cap_mim_m3_1 W=5 L=5                                                                  $ cancels the pole of the error-amplifier gate
XC2    outn  avg   sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* error amplifier
XM1    cmc   avg   sa    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=48     nf=4   ad=6.96    as=10.44   pd=25.16   ps=37.74    $ error pair
XM2    dref  vcm   sb    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=48     nf=4   ad=6.96    as=10.44   pd=25.16   ps=37.74
XR3    sa    sb    vss   sky130_fd_pr__res_high_po_0p35 L=19.14
XM3    sa    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=64     nf=8   ad=9.28    as=11.6    pd=34.32   ps=42.9     $ split tail
XM4    sb    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=64     nf=8   ad=9.28    as=11.6    pd=34.32   ps=42.9
XM5    cmc   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.75 W=21.7   nf=4   ad=3.146   as=4.72    pd=12.01   ps=18.02    $ mirrored by the OTA loads
XM6    dref  dref  vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.75 W=21.7   nf=4   ad=3.146   as=4.72    pd=12.01   ps=18.02

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS3    cmc   en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS4    dref  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   

.ends cmfb1

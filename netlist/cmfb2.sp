* ==============================================================================
* cmfb2.sp           Common-mode feedback of integrators 2 to 5
* ==============================================================================

.subckt cmfb2 outp outn vcm cmc bias en enb cmok vdd vss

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
XM1    cmc   avg   sa    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=15     nf=2   ad=2.175   as=4.35    pd=8.08    ps=16.16   $ 0.17 uA/sq for tail headroom
XM2    dref  vcm   sb    vss  sky130_fd_pr__nfet_01v8 L=0.5  W=15     nf=2   ad=2.175   as=4.35    pd=8.08    ps=16.16  
XR3    sa    sb    vss   sky130_fd_pr__res_high_po_0p35 L=39.24                                                        $ degeneration sets the CM loop gain, no DC drop
XM3    sa    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=4   ad=2.9     as=4.35    pd=11.16   ps=16.74   $ 5 uA split tail
XM4    sb    nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=20     nf=4   ad=2.9     as=4.35    pd=11.16   ps=16.74  
XM5    cmc   cmc   vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=10     nf=1   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 0.5 uA/sq, mirrored by the OTA loads
XM6    dref  dref  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=10     nf=1   ad=2.9     as=2.9     pd=20.58   ps=20.58  

* common-mode ready
* det rises while the output common mode is well below VCM, when the
* error pair steers most of its tail into dref, and then pulls the shared
* cmok line low. Power-down parks det high, so the line is held until the
* loop has settled after enable.
XMD1   det   dref  vdd   vdd  sky130_fd_pr__pfet_01v8 L=1    W=2.5    nf=1   ad=0.725    as=0.725    pd=5.58     ps=5.58     $ about 1.7 uA at balance
XMD2   det   nb    vss   vss  sky130_fd_pr__nfet_01v8 L=1    W=8      nf=1   ad=2.32     as=2.32     pd=16.58    ps=16.58    $ trips 70 to 155 mV below VCM over the corners
XMD3   cmok  det   vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=1      nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58
XMD4   det   en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29     as=0.29     pd=2.58     ps=2.58

* power-down switches
XS1    bias  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS2    nb    enb   vss   vss  sky130_fd_pr__nfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS3    cmc   en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   
XS4    dref  en    vdd   vdd  sky130_fd_pr__pfet_01v8 L=0.5  W=1      nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58   

.ends cmfb2

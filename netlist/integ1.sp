* ==============================================================================
* integ1.sp          Integrator 1 with the FLF summing resistors
* ==============================================================================
* Summing node sumn feeds outp and sump feeds outn. A direct connection
* (p to sumn) integrates with a minus sign, a crossed one with a plus sign.

.subckt integ1 inp inn x2p x2n x3p x3n x4p x4n x5p x5n outp outn oxp oxn sump sumn
+ vcm bias_ota bias_cm en enb rst t2 t1 t0 vdd vss

* amplifier and common-mode loop
Xota      sump sumn oxp  oxn  cmc bias_ota en enb t2 t1 t0 vdd vss ota1
Xcmfb     outp outn vcm cmc bias_cm en enb vdd vss               cmfb1

* input, crossed
XRinP     inp  sump vss sky130_fd_pr__res_high_po_5p73 L=579.73 $ 32.96k, drawn as two strips in series
XRinN     inn  sumn vss sky130_fd_pr__res_high_po_5p73 L=579.73

* feedback from x1, direct
XR11P     outp sumn vss sky130_fd_pr__res_high_po_5p73 L=135.86 $ 7.78k
XR11N     outn sump vss sky130_fd_pr__res_high_po_5p73 L=135.86

* feedback from x2, direct, two segments for 1000 um2
XR12P1    x2p  sumn vss sky130_fd_pr__res_high_po_5p73 L=193.15 $ 5.515k as two 11.03k
XR12P2    x2p  sumn vss sky130_fd_pr__res_high_po_5p73 L=193.15
XR12N1    x2n  sump vss sky130_fd_pr__res_high_po_5p73 L=193.15
XR12N2    x2n  sump vss sky130_fd_pr__res_high_po_5p73 L=193.15

* feedback from x3, direct, two segments for 1000 um2
XR13P1    x3p  sumn vss sky130_fd_pr__res_high_po_5p73 L=335.65 $ 9.557k as two 19.11k
XR13P2    x3p  sumn vss sky130_fd_pr__res_high_po_5p73 L=335.65
XR13N1    x3n  sump vss sky130_fd_pr__res_high_po_5p73 L=335.65
XR13N2    x3n  sump vss sky130_fd_pr__res_high_po_5p73 L=335.65

* feedback from x4 and x5, direct
XR14P     x4p  sumn vss sky130_fd_pr__res_high_po_5p73 L=281.47 $ 16.04k
XR14N     x4n  sump vss sky130_fd_pr__res_high_po_5p73 L=281.47
XR15P     x5p  sumn vss sky130_fd_pr__res_high_po_5p73 L=579.73 $ 32.96k, drawn as two strips in series
XR15N     x5n  sump vss sky130_fd_pr__res_high_po_5p73 L=579.73

* capacitor, four modules a side, each behind its own series resistor
XRsP1     sumn mp1  vss sky130_fd_pr__res_high_po_5p73 L=8.81 $ two 572 ohm, from the in-place OTA figures (design file)
XRsP2     sumn mp1  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsP3     sumn mp2  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsP4     sumn mp2  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsP5     sumn mp3  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsP6     sumn mp3  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsP7     sumn mp4  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsP8     sumn mp4  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XCP1      mp1  outp t2 t1 t0 vdd vss                             tune_cap
XCP2      mp2  outp t2 t1 t0 vdd vss                             tune_cap
XCP3      mp3  outp t2 t1 t0 vdd vss                             tune_cap
XCP4      mp4  outp t2 t1 t0 vdd vss                             tune_cap
XRsN1     sump mn1  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsN2     sump mn1  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsN3     sump mn2  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsN4     sump mn2  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsN5     sump mn3  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsN6     sump mn3  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsN7     sump mn4  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XRsN8     sump mn4  vss sky130_fd_pr__res_high_po_5p73 L=8.81
XCN1      mn1  outn t2 t1 t0 vdd vss                             tune_cap
XCN2      mn2  outn t2 t1 t0 vdd vss                             tune_cap
XCN3      mn3  outn t2 t1 t0 vdd vss                             tune_cap
XCN4      mn4  outn t2 t1 t0 vdd vss                             tune_cap

* reset across each capacitor
XrstP     sumn outp rst vdd vss                                  reset_switch
XrstN     sump outn rst vdd vss                                  reset_switch

.ends integ1

* ==============================================================================
* integ4.sp          Integrator 4 of the FLF chain
* ==============================================================================
* The input resistor sits in the top-level network. Summing node sumn feeds
* outp and sump feeds outn.

.subckt integ4 outp outn oxp oxn sump sumn vcm bias_ota bias_cm en enb rst cmok t2 t1 t0 vdd vss

* amplifier and common-mode loop
Xota      sump sumn oxp  oxn  cmc bias_ota en enb t2 t1 t0 vdd vss ota4
Xcmfb     outp outn vcm cmc bias_cm en enb cmok vdd vss               cmfb2

* capacitor, two modules a side, each behind its own series resistor
XRsP1     sumn mp1  vss sky130_fd_pr__res_high_po W=5.73 L=4.30   $ 317 ohm, from the in-place OTA figures (design file)
XCP1      mp1  outp t2 t1 t0 vdd vss                             tune_cap_est
XRsP2     sumn mp2  vss sky130_fd_pr__res_high_po W=5.73 L=4.30
XCP2      mp2  outp t2 t1 t0 vdd vss                             tune_cap_est
XRsN1     sump mn1  vss sky130_fd_pr__res_high_po W=5.73 L=4.30
XCN1      mn1  outn t2 t1 t0 vdd vss                             tune_cap_est
XRsN2     sump mn2  vss sky130_fd_pr__res_high_po W=5.73 L=4.30
XCN2      mn2  outn t2 t1 t0 vdd vss                             tune_cap_est

* reset across each capacitor
XrstP     sumn outp rst vdd vss                                  reset_switch
XrstN     sump outn rst vdd vss                                  reset_switch

.ends integ4

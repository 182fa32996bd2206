* ==============================================================================
* integ5.sp          Integrator 5 of the FLF chain
* ==============================================================================
* The input resistor sits in the top-level network. Summing node sumn feeds
* outp and sump feeds outn.

.subckt integ5 outp outn oxp oxn sump sumn vcm bias_ota bias_cm en enb rst cmok t2 t1 t0 vdd vss

* amplifier and common-mode loop
Xota      sump sumn oxp  oxn  cmc bias_ota en enb t2 t1 t0 vdd vss ota5
Xcmfb     outp outn vcm cmc bias_cm en enb cmok vdd vss               cmfb2

* capacitor, one module a side, each behind its own series resistor
XRsP1     sumn mp1  vss sky130_fd_pr__res_high_po W=5.73 L=12.72  $ 794 ohm, from the in-place OTA figures (design file)
XCP1      mp1  outp t2 t1 t0 vdd vss                             tune_cap_est
XRsN1     sump mn1  vss sky130_fd_pr__res_high_po W=5.73 L=12.72
XCN1      mn1  outn t2 t1 t0 vdd vss                             tune_cap_est

* reset across each capacitor
XrstP     sumn outp rst vdd vss                                  reset_switch
XrstN     sump outn rst vdd vss                                  reset_switch

.ends integ5

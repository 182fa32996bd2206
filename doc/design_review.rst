.. ==============================================================================
.. design_review.rst   Findings of the plan review and their cover
.. ==============================================================================

=====================
dhoflf design review
=====================

1 Scope
=======

The plan of the filter was reviewed before any design work, and once more later, against the
specification and the locked limits only. Each finding below is a concrete case that failed on
the plan, with its fix. The last column names the row or run that shows the fix now, or the row
that will once the part exists. Rows of the project's own configuration are marked (own).

2 First review
==============

The first review worked cases through the plan by hand and with behavioural models of the FLF.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A supply ramp with EN high leaves every node at VSS: input pairs off, second-stage
       gates at VDD, outputs at VSS, and a CMFB that steers the first stage has nothing to steer.
     - blocks rows
     - The CMFB drives the first-stage loads and a small always-on sink on each first-stage
       output turns the second stage on while the pairs are off.
     - startup row, every corner
   * - DR2
     - The reset switches follow EN, OTA1 is biased late, and the outer loops through it run
       away (a real pole near +1.2 per us) before the filter settles.
     - risks wakeup
     - BIAS raises rdy only when a replica after OTA1's mirror carries its current; the
       reset switches hold until rdy.
     - wakeup row, every corner; the recorded run with OTA1's bias 5 us late, 51.8 us at tt (design notes, section 1.8)
   * - DR3
     - OTA5 at a 30 MHz target cannot drive the 5 pF ADC load with 55 degrees in its budget.
     - blocks stability_dm
     - OTA5 targets 10 MHz, where its sensitivity is smallest.
     - stability_dm row, every corner
   * - DR4
     - In power-down the IREF diode stays connected and the testbench reference keeps
       flowing, while the row counts VDD alone.
     - blocks powerdown_current
     - IREF is pulled to VSS inside while EN is low, the testbench source is switched with EN,
       and the supply figure counts VDD and IREF together.
     - powerdown_current row at fast_hot
   * - DR5
     - At slow_cold 1.62 V an input pair at 1 uA per square leaves the tail out of
       saturation.
     - risks margins
     - Input pairs at 0.3 uA per square or less, no tail cascode.
     - OTA block bench (tail VDS at slow_cold); noise and linearity rows at slow_cold
   * - DR6
     - Only integrator 1 predistorted: the others lose 0.4 to 0.8% of gain, the high Q falls
       9% and the edge moves 3 to 6%.
     - risks passband
     - Every integrator has a series resistor of 1/(wt C) per capacitor module and raised
       input conductances.
     - design file output; passband and band_edge rows, every corner
   * - DR7
     - Finite A0 in OTA1 and OTA2 lowers the high Q 8 to 9% while the ripple hardly moves.
     - other
     - A0 of OTA1 and OTA2 at least 66 dB at every corner; the design file prints the
       required gain per integrator.
     - OTA block bench; the model bench once the model exists (pending)
   * - DR8
     - Ten mismatch samples with 0.08% resistors and no head mismatch fail the old 0.15 dB
       allowance one run in three.
     - risks passband_mismatch
     - 0.25 dB for mismatch, heads counted, the most sensitive resistors at 1000 um2 or more.
     - passband_mismatch row, 10 samples
   * - DR9
     - A Q within 3% does not bound the ripple: one resistor 1% off gives 1.53 dB, rounding to
       three digits gives 1.14 dB.
     - risks passband
     - The budget is kept on the whole response and resistors are drawn to four digits.
     - design file; passband row at tt
   * - DR10
     - Unit cells of different sizes in each integrator let the MIM edge term move their gains
       apart at the cap corners.
     - risks passband
     - Every capacitor is whole copies of one module, built from 1.75 pF plates and one
       1.00 pF plate.
     - passband row at the slow and fast corners
   * - DR11
     - The function mask at slow_hot, code 3, left 0.33 dB before any transistor loss.
     - risks function
     - The mask proves function only (-2.5 to +1.0 dB at 50 kHz, 50 dB down at 1 MHz); the
       ripple rows hold the accuracy.
     - function and function_typical rows

3 Second review
===============

The second review read the plan and the specification again and found three cases, all of
which held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Crossed input resistors or swapped outputs give -97 mV for +100 mV, and a filter whose
       rdy never rises ends near zero. Gains in dB and a settling time against the output's own
       final value pass both.
     - blocks polarity
     - The wake-up bench also prints the error of its final value against the gain of the
       filter, and the trim bench the phase at 1 kHz.
     - wakeup_final and polarity rows (own), every corner; planted fault crossed_input on
       wakeup_final
   * - SR2
     - A high Q lost from 5.556 to 4.0 pulls the 1 dB edge down to 0.73 of the design edge, the
       code search retunes around it and reports 1.0 dB.
     - risks passband
     - The code is chosen, and the ripple range ends, at the last 3 dB crossing divided by
       1.034. The 1 dB edge is reported at that code and held in the mismatch samples too.
     - passband and band_edge rows; band_edge_mismatch row (own), 10 samples
   * - SR3
     - With outputs pulled to VSS in power-down, each input drives VCM into about 37 kOhm
       (54 uA in all) that the supply row never sees.
     - blocks powerdown_current
     - OTA outputs are high-impedance while EN is low, with no path from the inputs to a rail,
       and the power-down figure counts the common-mode current into INP and INN.
     - powerdown_current row at fast_hot

4 Third review
==============

The third review read the plan for noise, margins, the drawn core and the model, ran short
single-block runs at one corner, and added two cases from whole-filter runs of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - Four times the gate area of OTA1's pair takes its loop margin at slow_cold from about
       57 to 30 degrees through the pair's Cgd onto the cascode source, and four times the
       load area on cmc takes the CM margin to 24 degrees.
     - blocks stability rows
     - The cascode node and the compensation are resized with the pair, and load area sits in
       fixed-bias devices with a small device steering the common mode.
     - stability_dm and stability_cm rows, every corner; core_stability, every corner
   * - DR13
     - Larger pairs in OTA1 and OTA3 alone leave about 204 uV of output noise.
     - blocks noise
     - The noise budget is kept device by device, with each attempt recorded with its split.
     - noise row at tt and slow_cold; design notes, section 3
   * - DR14
     - A loop bench that appends its own copy of integrator 1 after the extracted netlist
       loses its probe, since ngspice keeps the first definition.
     - blocks stability rows on the extracted core
     - Every OTA output is a port of its own (oxp, oxn), joined in the top cell, and the loop
       bench puts its probe in a copy of the top cell only. The benches include no cell that
       signoff supplies.
     - loop bench and core bench (core_stability), every corner
   * - DR15
     - An OTA-gain fault reaches the model through the same block runs, so the edge
       agreement cannot catch it.
     - blocks model fault
     - The model prints the Q of its high pole pair, from the eigenvalues of the same
       equations that the compiled model is checked against, held within 3% of 5.556 by a row
       of the project's own.
     - model bench, row model_q at every corner; planted fault chain_r3_slip (R3 15% short),
       aimed at model_q. The row is out of reach with the drawn core as it stands (Q 5.287 at
       fast_cold to 5.736 at slow_hot, design notes, section 6.4), so the fault is not counted
       and both stay in the pending list
   * - DR16
     - The 0.05 dB left for the core's parasitics is about 0.1% of integrator 1's
       capacitance, and integrators 2 to 5 stay schematic.
     - risks passband on the extracted core
     - Top-plate and summing-side wiring is kept off the bottom plates. The capacitance that
       the extracted integrator 1 shows per module at each code (design/module_parasitics.py:
       1.1 pF fixed, about 7% at code 0 and 4.5% at code 7) is given to the schematic modules
       of integrators 2 to 5 and to the design file.
     - passband row on the extracted core, every corner
   * - DR17
     - Ten mismatch samples at slow_hot gave 1.279 to 1.646 dB of ripple while the locked
       mismatch row runs at tt only.
     - blocks passband under mismatch
     - Ten samples at fast_cold and slow_hot are a row of the project's own, and the
       predistortion is set from them (design notes, section 4.11). On the extracted core the
       nominal ripple is 1.01 to 1.26 dB, above the 1.2 dB aim at fast_cold only.
     - own mismatch row at fast_cold and slow_hot, 10 samples each (worst 1.374 dB)
   * - DR18
     - The in-place lag of integrators 1 and 2 is about twice what open-loop OTA figures
       predict, and integrator 2's series resistance was set by trial.
     - risks passband, model_agreement
     - Each OTA is characterised in place, loaded as in the filter, and the design file
       predistorts from these figures.
     - inplace bench, every corner; design file output; design notes, section 5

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
     - The model prints the Q of its high pole pair, and the fourth review (DR21) moved the
       3% window onto the transistors: the row q_high holds the transistors' Q, and model_q
       holds the model's Q against the transistors' at the same code within 1.5%.
     - q_high and model_q rows (own), every corner; planted fault chain_r3_slip (R3 3.8%
       short), aimed at q_high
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

5 Fourth review
===============

The fourth review read the plan against the first cut's figures on the transistors: the noise
row missed by 30%, and the high-pair Q had been judged on the model alone. It worked the
operating points of OTA1, the noise split, the sensitivities of the Q and the ready comparator's
mismatch by hand and in short block runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - OTA1 at slow_cold and 1.62 V: tail, pair and input cascode share about 0.39 V under the
       output PMOS's gate, each device 35 to 60 mV past 4 UT, so more current or area for
       noise pushes one out of saturation (1.5 times the current took the loop margin to 35
       degrees at slow_cold).
     - blocks noise
     - OTA1's pair is larger (600/1) at 1.6 times the current, and its input cascode is kept
       at L 0.35 and re-biased: without it the in-place gain fell to 59 to 61 dB. At
       slow_cold every first-stage device holds at least 68 mV beyond the simulator's VDSAT,
       with the bias at 0.7 of nominal; by 4 UT (80 mV at -40 C) in place of VDSAT the pair
       keeps 43 mV, and 30 mV with the bias at 0.7, short of 50 mV (design notes, sections
       8.2 and 8.6). OTA2 to OTA4 keep at least 60.8 mV beyond VDSAT.
     - OTA1 and OTA2 to OTA4 block decks printing the margins at slow_cold
       (bench/block/ota1_headroom.sp, bench/block/ota_margin.sp); ota_gain_in_place (own),
       stability_dm and stability_cm rows, core_stability, every corner; noise row
   * - DR20
     - The ready comparator's replica must exceed 0.9 of its tap with devices of W 1 L 4, a
       ratio sigma of about 4 to 5.6%, so about 1 to 2% of parts keep the reset for good.
       Ten samples of the whole filter cannot show it.
     - blocks wake-up in about 1% of parts
     - PMOS tap and replica of W 32 L 8 and NMOS of W 8 L 8: a ratio sigma of 1.09% at
       slow_cold by the kit's Pelgrom coefficients, 10 sigma of margin (design notes,
       section 7.5).
     - ready_mismatch row (own), bias bench, 10 fixed-seed samples at slow_cold
   * - DR21
     - The high-pair Q was judged, and called out of reach, on the model only; the model's
       OTA figures are fits, and model_agreement checks the edge alone.
     - risks a wrong out-of-reach claim
     - A pole fit of the trim bench's complex response gives the transistors' Q, tested on
       the analytic response; the model is judged against it. The fit found the model 2 to
       3.5% high at the low codes, from a one-sided reading of integrator 1's branches
       (design notes, sections 7.1 and 7.3).
     - q_high and model_q rows (own), every corner; measurement tests of the pole fit;
       planted fault chain_r3_slip
   * - DR22
     - At fixed capacitance the noise of integrators 1 to 4 reaches the output as 1/s; the
       states' scale sets the noise gain at OTA1's input (21.4). A larger scale lowers it but
       raises the inner swing near the band edge, which the 50 kHz THD row cannot see.
     - blocks noise
     - States x2 to x4 scaled by 2.3 and x1 by 1.8, OTA2 to OTA4 given class-AB sinks for
       the larger peak currents; x1 stays lower because OTA1's class-A output stage clips
       at the larger scale (design notes, sections 7.6 and 7.8).
     - noise row at tt and slow_cold; band_edge_compression row (own) at slow_cold
   * - DR23
     - A bias whose gm follows the resistors alone gives wt spreading as 1/(R Cc), about 1.79
       to 1, because the trimmed w0 is fixed; most of the Q spread is integrator 1's gain
       error, which series resistance cannot cancel.
     - blocks the Q within 3%
     - A beta-multiplier bias on a res_high_po strip of the filter's width, started from the
       reference, and the Miller capacitors of OTA1 and OTA3 switched by T2..T0 in the
       integrating capacitors' ratio. OTA1's in-place wt/w0 spreads 1.15 to 1 and OTA3's 1.12
       to 1 over the corners, against 1.70 and 1.72 before (design notes, sections 7.4 and
       7.7).
     - q_high row (own), every corner; bias block deck (bench/block/bias_gm_tb.sp)
   * - DR24
     - Integrator 1 on its schematic instead of its extraction gave 2.73 dB of ripple and a
       196 kHz edge at tt: the passband was tuned to OTA1's drawn parasitics through the noise
       gain of 21.
     - risks passband on silicon
     - Lower noise gain from the scaling and wt/w0 held by the tracking; the trim bench run
       with integrator 1 on its schematic and on its extraction, recorded side by side. The
       gap is the drawn modules' own capacitance: with the estimated modules on its schematic,
       integrator 1 gives 1.055 dB and 247.0 kHz against 1.012 dB and 247.5 kHz extracted,
       and the rest of the extraction moves the Q by 1.3%.
     - design notes, section 7.10; trim bench at tt with and without --schematic
   * - DR25
     - The summing resistors of integrator 1 were strips of different lengths, interleaved P
       with N only; the Q moves -4.5, -9.3, +6.3, +3.2 and -0.9% per 1% of its coefficients,
       so a gradient between R12 and R13 moves it most.
     - risks Q under gradients
     - R12 and R13 are each two parallel strips, and their eight segments share one centroid
       with P and N interleaved. They are not built from one unit strip: the predistorted
       values are not ratios of small whole numbers, and a unit strip would round them.
     - layout script (layout/integ1.py); core LVS and core_stability

6 Fifth review
==============

The fifth review read the plan's second range (a 1 MHz ripple edge by the pin RANGE) against the
circuit as built, with two runs of integrator 1's in-place loop on the OTA loop fixture at tt,
integrating and Miller capacitors scaled, and whole sign-off runs with wake-up waveforms read at
three corners. Range 0 keeps every locked row; the range-1 rows are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR26
     - OTA1 cannot raise its wt four times: with its integrating and Miller capacitors both
       at a quarter its in-place differential margin falls from 83.8 to 30.7 degrees on the
       fixture, and an output sink leg for RANGE gives 11.7 degrees and puts the first stage
       in triode at slow_cold.
     - blocks stability_dm_r1, core_stability, q_high_r1
     - No sink leg. The rise k of each OTA's wt is chosen from the in-place loop margins in
       range 1, and the larger but constant range-1 lag and gain error are absorbed by a
       series resistor Rq in the quarter part and the quarter part's trim. The factors 1.35,
       1.3, 1.3, 1.25 and 1.5 for OTA1 to OTA5 keep about 58 degrees in range 1 (design notes,
       section 10.2). OTA1's wt spread was cut from 1.15 to 1.08 by a tail reference held at the
       tail's VDS, and its Miller capacitance raised to 9 pF for 60 degrees in range 0 (section
       11). On paper the range-1 high Q then spans 5.402 to 5.696 (section 10.3).
     - design file output and range study runs; stability_dm_r1, q_high_r1 and the core's
       range-1 row once RANGE is built
   * - DR27
     - OTA1's common-mode loop speeds up with its Miller capacitors: 58.5 degrees today, 27.8
       at a quarter and 45.7 at a half on the fixture.
     - blocks stability_cm_r1
     - Where an OTA's Miller capacitors fall in range 1, its CMFB's degeneration rises by the
       same factor, with a segment shorted in range 0. Not built yet.
     - stability_cm_r1 once RANGE is built
   * - DR28
     - OTA2, OTA4 and OTA5 had fixed Miller capacitors, so their wt/w0 spread 1.79 to 1; in
       range 1 the high-pair Q would move by about +-10% through integrator 2 and +-7%
       through integrator 4.
     - blocks q_high_r1
     - Every OTA tracks: OTA2, OTA4 and OTA5 get Miller capacitors switched by T2..T0 in the
       integrating capacitors' ratio, and every OTA's tail reference is held at its tail's
       VDS: their in-place wt spreads 1.04 to 1.05 to 1 over the corners (design notes,
       sections 9 and 11).
     - in-place wt/w0 of every OTA at every corner (design notes, section 9.2); q_high
       (own) in range 0; q_high_r1 once RANGE is built
   * - DR29
     - A range switch sized by the bits' Ron C needs up to 840 um per module and leaves about
       1.2 pF per module on the summing node in range 0, which costs about 11 degrees of the
       core's 55.6 at fast_cold.
     - blocks core_stability and stability_dm
     - The switch is sized from a lead budget, one fifth of the bits' width per farad (about
       0.44 mrad and 0.25 pF a module); the design file counts its lead in range 0 and its
       junction in both ranges. Not drawn yet.
     - stability_dm and core_stability in range 0 once the modules are split
   * - DR30
     - Wake-up at the slow corners carried about 7 us that does not scale with the range:
       outputs at VSS for 3 to 4 us after EN because the class-A sinks were biased before the
       PMOS drivers and only 0.5 uA pulled gp and gn down.
     - risks wakeup_r1
     - The output sinks follow the tail reference, and in OTA2 to OTA5 the tail is steered
       into the second-stage gates while the pairs are off (design notes, section 1.10). The
       outputs still dip for about 0.5 us at enable at slow_cold.
     - wakeup row, every corner; wakeup_r1 once RANGE is built
   * - DR31
     - At slow_cold the reset was released at 3.2 us while the outputs were still at VSS;
       the common mode's return kicked the differential output by -190 to -440 mV, so the
       settling followed a kick that nothing controlled (38.8 and 45.6 us in two runs).
     - risks wakeup at the slow corners
     - The reset holds until the bias is ready and the CMFBs of integrators 2 to 5 report
       their output common modes near VCM (design notes, section 1.10). Integrator 1 has no
       detector of its own, because one in CMFB1 cost 3.5 degrees of its common-mode margin.
     - wakeup row, every corner; wake-up after a short power-down (own row)

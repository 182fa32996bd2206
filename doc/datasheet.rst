.. ==============================================================================
.. datasheet.rst       Datasheet of the dhoflf filter
.. ==============================================================================

==================
dhoflf datasheet
==================

1 Description
=============

dhoflf is a fully differential fifth-order Chebyshev low-pass filter with 1 dB of ripple up
to 250 kHz, on the SKY130 kit (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1). It sits
ahead of the current-sense ADC of a battery power-management chip. The channel is powered
down between samples, and the filter settles to 1% within 60 us of EN.

The filter is a multiple-loop follow-the-leader-feedback (FLF) synthesis after Laker and
Ghausi. Five active-RC integrators are cascaded, and the output of every integrator is fed
back through its own resistor to the summing node of the first. The coefficients follow from
the 1 dB Chebyshev prototype (epsilon 0.5088), whose pole pairs have Q of 5.556 and 1.399
and whose real pole lies at 0.2895 of the ripple edge.

2 Pins
======

The top cell ``dhoflf`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - differential input at VCM, full scale 1 Vpp differential
   * - OUTP, OUTN
     - output
     - differential output into the ADC (5 pF a side), common mode VCM
   * - VCM
     - input
     - mid-supply common-mode voltage, gate loads only
   * - IREF
     - input
     - 10 uA reference sunk into the pin while EN is 1, pulled to VSS while EN is 0
   * - EN
     - input
     - 1 enables the filter, 0 powers it down and resets the integrators
   * - T2, T1, T0
     - input
     - static tuning code, 0 gives the least capacitance and the highest edge

3 Operation
===========

3.1 Signal path
---------------

Integrator k integrates the sum of its input currents on its capacitor Ck. The first
integrator sums the input through Rin and the five states through R11 to R15, and each
integrator k > 1 takes x(k-1) through Rk. The design file scales the states x1 to x4 by 1.8
and leaves x5 at the output level. The DC gain is Rin/(Rin + 1 kOhm source) for the bench source,
0.973, and the output is in phase with the input.

3.2 Changes from the single-ended FLF
-------------------------------------

The textbook FLF filter is single-ended, with ideal integrators and inverters for its signs.
dhoflf departs from it in five ways.

- **Fully differential path.** A positive coefficient is a crossed pair of resistors and a
  negative one a direct pair, so no inverting amplifier is added and even-order distortion and
  supply noise cancel. Every OTA then holds its output common mode with a loop of its own
  (CMFB1 in integrator 1, CMFB2 shared by OTA2 to OTA5), which the loop bench checks with the
  differential loops.
- **Predistortion from in-place OTA figures.** Each OTA is characterised in place, loaded by
  its capacitor modules, series resistors, summing node and the next stage exactly as in the
  filter (inplace bench). Its A0, wt and second pole at every corner set the conductance of
  each integrator's resistors and the series resistor of each module, so that the high pole
  pair keeps its Q over the corners.
- **Capacitor modules and tuning.** Every integrating capacitor is built from identical
  modules (15 pF fixed, 1.75, 3.5 and 7 pF switched by T0 to T2), each behind its own series
  resistor. One static 3-bit code tunes all five integrators together against the spread of
  the poly resistors and the MIM capacitors.
- **Ready-gated reset.** Reset switches short every integrating capacitor while EN is low and
  open only when the bias block's ready level rises, after a replica of OTA1's bias has
  settled. The filter then starts from zero states, which makes the wake-up repeatable.
- **Split OTA outputs of the drawn core.** Every integrator brings its OTA outputs (oxp, oxn)
  out as ports of their own, joined to the integrator outputs in the top cell. In the drawn
  integrator 1 the two pins sit side by side, so that a loop probe can be put between them on
  the flat extracted netlist.

3.3 Drawn values
----------------

The design file (``design/flf.py``) derives every value below from the prototype, with the
capacitance drawn at code 3 and each resistor rounded to four digits. Resistor values are
per side.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Element
     - Value
     - Modules a side
     - Note
   * - C1
     - 80 pF
     - 4
     - 20.25 pF a module at code 3
   * - C2, C3, C4
     - 40 pF
     - 2
     -
   * - C5
     - 20 pF
     - 1
     -
   * - Rin, R15
     - 35.11 kOhm
     -
     - raised conductance for OTA1
   * - R11, R12, R13, R14
     - 8.286, 4.596, 7.966, 13.37 kOhm
     -
     - raised conductance for OTA1
   * - R2, R3, R4, R5
     - 15.80, 15.76, 15.79, 56.63 kOhm
     -
     -
   * - Rs1 to Rs5, per module
     - 186, 250, 331, 303, 932 Ohm
     -
     - from the in-place OTA figures

Each capacitor module sits behind its own series resistor of about 1/(wt C) of its
integrator, which puts a zero against the phase lag of the OTA.

3.4 Tuning
----------

A module is 15 pF fixed plus 1.75, 3.5 and 7 pF selected by T0, T1 and T2, built from
1.75 pF MIM plates (8 fixed and 1, 2 and 4 for the bits) and one 1.00 pF fixed plate. The edge moves by the ratio (15 + 1.75 x 3)/(15 + 1.75 x code), from
+35% at code 0 to -26% at code 7 against code 3. The best code is the one whose 3 dB
crossing divided by 1.034 lies nearest 250 kHz. The ripple is judged from DC to that
frequency, and the ripple edge (the highest frequency 1 dB below the passband maximum) is
reported at the same code.

3.5 Power-down and wake-up
--------------------------

While EN is 0 every OTA and CMFB is off with its outputs at high impedance, IREF is pulled to
VSS, and the reset switches hold every integrator capacitor shorted. The inputs then see no
path to a rail. When EN rises, the bias block charges its lines, and the ready level rises
only after a replica of the OTA1 bias has settled. The reset switches open on ready, and
the filter settles from zero states.

4 Blocks
========

The blocks are listed below with their files.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Block
   * - ota1.sp to ota5.sp
     - Two-stage Miller OTA, NMOS input pair with input cascode, PMOS loads steered by the
       CMFB, class-A output stage, Miller capacitor with a nulling resistor. OTA1 draws
       120 uA in its tail, OTA5 drives the 5 pF ADC load.
   * - cmfb1.sp, cmfb2.sp
     - Resistor-averaging continuous-time CMFB with an NMOS-pair error amplifier, powered
       down with its OTA (10 uA for integrator 1, 5 uA for the others).
   * - bias.sp
     - Wide-swing cascode distribution of the 10 uA reference with power-down clamps and the
       ready detector.
   * - tune_cap.sp
     - Tuning module, generated by ``gen_tune_cap.py``, with select switches in isolated
       p-wells.
   * - reset_switch.sp
     - Reset switch across each integrating capacitor, NMOS in a switched isolated p-well
       and PMOS.
   * - integ1.sp to integ5.sp, dhoflf.sp
     - Integrators with their resistors, and the top cell.
   * - wire_loads.sp
     - Estimated wire capacitance of the top-level nets.

5 Characteristics
=================

The table below gives every row of both configurations at every corner, from one whole
sign-off run, ``.ci/run`` on a clean clone of commit b0bf903 (``signoff run signoff/core.toml``
and ``signoff run signoff/dhoflf.toml``). The netlist column says whether a figure comes from
the schematic (transistors with estimated wire loads), the extracted core, or the model
bench, whose figures come from the Verilog-A model next to the schematic. A mismatch row
gives the least and greatest of its ten fixed-seed samples. The limits are those of the
specification and of the project's own rows, and the pending list gives every row that is
not met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - From
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - wakeup
     - at most 60
     - us
     - schematic
     - 25.38
     - 35.79
     - 30.75
     - 19.12
     - 18.08
   * - startup
     - at most 50
     - mV
     - schematic
     - 0.5556
     - 5.314
     - 4.264
     - 5.91
     - 2.424
   * - passband
     - at most 1.5
     - dB
     - schematic
     - 1.088
     - 1.102
     - 1.25
     - 1.245
     - 1.075
   * - passband_mismatch
     - at most 1.5
     - dB
     - schematic
     - 1.039 to 1.164
     - 
     - 
     - 
     - 
   * - band_edge
     - at least 230, at most 270
     - kHz
     - schematic
     - 246.6
     - 240.6
     - 252.8
     - 248.2
     - 250.9
   * - untuned_edge
     - printed, stretch
     - kHz
     - schematic
     - 246.6
     - 198
     - 187
     - 336.7
     - 316.4
   * - attenuation_1mhz
     - printed, stretch
     - dB
     - schematic
     - 76.89
     - 78.26
     - 75.65
     - 76.6
     - 75.85
   * - noise
     - at most 200
     - uV
     - schematic
     - 262
     - 240.8
     - 
     - 
     - 
   * - linearity
     - at most -60
     - dBc
     - schematic
     - -83.16
     - -85.29
     - 
     - 
     - 
   * - active_current
     - at most 1.6
     - mA
     - schematic
     - 1.304
     - 
     - 
     - 
     - 
   * - powerdown_current
     - at most 1
     - uA
     - schematic
     - 
     - 
     - 
     - 
     - 0.008859
   * - temperature_drift
     - at most 1.5, stretch
     - dB
     - schematic
     - 1.156
     - 1.25
     - 1.25
     - 1.245
     - 1.245
   * - function_typical
     - at least 0
     - dB
     - schematic
     - 1.494
     - 
     - 
     - 
     - 
   * - function
     - at least 0
     - dB
     - schematic
     - 1.494
     - 1.346
     - 1.322
     - 1.704
     - 1.67
   * - stability_dm
     - at least 55
     - deg
     - schematic
     - 68.28
     - 67.81
     - 74.79
     - 61.17
     - 60.35
   * - stability_cm
     - at least 45
     - deg
     - schematic
     - 59.94
     - 56.35
     - 60
     - 58.25
     - 57.54
   * - model_agreement
     - at most 3
     - %
     - model, schematic
     - 2.323
     - 1.841
     - 1.631
     - 3.215
     - 3.071
   * - model_q
     - at least 5.389, at most 5.723
     - 
     - model, schematic
     - 5.436
     - 5.428
     - 5.706
     - 5.265
     - 5.425
   * - wakeup_final
     - at most 5
     - %
     - schematic
     - 0.1086
     - 0.1684
     - 0.2939
     - 0.6668
     - 0.5064
   * - polarity
     - at most 10
     - deg
     - schematic
     - 1.097
     - 1.121
     - 1.074
     - 1.082
     - 1.081
   * - band_edge_mismatch
     - at least 230, at most 270
     - kHz
     - schematic
     - 245.8 to 247.5
     - 
     - 
     - 
     - 
   * - passband_mismatch_worst_corner
     - at most 1.5
     - dB
     - schematic
     - 
     - 
     - 1.079 to 1.466
     - 1.159 to 1.31
     - 
   * - ota_gain_in_place
     - at least 66
     - dB
     - schematic
     - 70.56
     - 72.31
     - 69.29
     - 71.57
     - 67.34
   * - inplace_fit
     - at most 2
     - %
     - schematic
     - 1.198
     - 1.565
     - 1.899
     - 0.6842
     - 0.6516

The core configuration's row core_stability left no figure in this run, because the core
bench did not finish at four of the five corners. On the extracted core it read 53.9 degrees
at tt (``signoff sim signoff/core.toml core --corner tt``), against at least 55. DRC, LVS and
the planted layout fault passed in the same run.

6 Model
=======

6.1 Equations
-------------

The Verilog-A model (``model/dhoflf_model.va``, compiled with OpenVAF by ``make model``) is the
half circuit of the filter, with u and x half the differential voltages. For integrator k, with
summing node s, module node m and OTA node w:

- the summing node takes the currents of its resistors, (y - s)/R for a direct resistor and
  (-y - s)/R for a crossed one, and the current (s - m)/Rs of its modules,
- the modules integrate, C d(m - x)/dt = (s - m)/Rs,
- the OTA has two poles, tau1 dw/dt = -w - A0 s and tau2 dx/dt = w - x, with
  tau1 = A0/(2 pi wt) and tau2 = 1/(2 pi p2).

6.2 Parameters
--------------

The model bench (``bench/model.py``) takes every parameter from runs at the corner of the
transistors that it is compared with. It trims the transistors as the trim bench does, then
characterises every OTA in place at code 3, as the inplace bench does (A0, wt and p2),
measures each resistor group from a DC run of the kit's devices with the netlists' lengths,
and measures one tuning module's capacitance at every code from its admittance at 100 kHz.
The Q of the high pole pair comes from the eigenvalues of the same equations, which must match
the compiled model's response within 0.1% up to 1 MHz.

6.3 Sweeps on the model
-----------------------

The table below gives the model's ripple edge (kHz), the Q of its high pole pair and its
settling to 1% after a 100 mV input step (us) at every code and corner, from the model bench
runs of the same sign-off run. The step response is the model's alone, from zero states, and
leaves out the start-up of the bias and the common-mode loops.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - 0
     - 327.6 / 5.756 / 16.1
     - 264.8 / 5.528 / 18.1
     - 248.7 / 5.706 / 21.2
     - 446.4 / 5.831 / 11.8
     - 418.3 / 6.111 / 13.8
   * - 1
     - 293.1 / 5.621 / 17.8
     - 236.2 / 5.428 / 20.2
     - 222.6 / 5.578 / 21.6
     - 398.9 / 5.687 / 13.2
     - 373.9 / 5.918 / 14.2
   * - 2
     - 264.7 / 5.518 / 18.1
     - 213.0 / 5.350 / 22.3
     - 201.1 / 5.479 / 23.9
     - 360.5 / 5.576 / 13.4
     - 338.0 / 5.772 / 15.6
   * - 3
     - 240.9 / 5.436 / 19.8
     - 194.0 / 5.287 / 24.3
     - 183.1 / 5.400 / 26.1
     - 327.8 / 5.488 / 14.6
     - 308.5 / 5.657 / 17.0
   * - 4
     - 220.9 / 5.369 / 21.5
     - 178.1 / 5.236 / 26.4
     - 168.1 / 5.336 / 28.3
     - 300.5 / 5.417 / 15.9
     - 283.7 / 5.565 / 17.0
   * - 5
     - 204.0 / 5.313 / 23.2
     - 164.5 / 5.193 / 28.5
     - 155.3 / 5.282 / 30.4
     - 277.3 / 5.357 / 17.1
     - 261.9 / 5.489 / 18.3
   * - 6
     - 189.5 / 5.266 / 24.9
     - 152.8 / 5.157 / 30.5
     - 144.2 / 5.237 / 32.6
     - 257.5 / 5.308 / 18.3
     - 243.2 / 5.425 / 19.6
   * - 7
     - 176.8 / 5.226 / 26.5
     - 142.6 / 5.125 / 32.5
     - 134.6 / 5.198 / 34.8
     - 240.2 / 5.265 / 19.6
     - 226.9 / 5.371 / 21.0

The model is linear and carries no noise sources, so THD against amplitude and frequency and
the noise spectrum are not run on it. THD comes from the transistor thd bench at one amplitude
and frequency, and the noise spectrum of section 8 from the transistor noise bench.

7 Layout
========

Integrator 1 is drawn by ``layout/integ1.py`` on klayout.db into ``build/layout/integ1.gds``
(never committed): 390 devices and 134 MIM unit plates. It has zero DRC errors in KLayout and
in Magic, and LVS matches, in the sign-off run above. The extracted core loses 18 degrees of
OTA1's loop margin to its parasitic capacitance (53.9 degrees at tt against 72.2 on the
schematic), so core_stability is not met, and at four corners the core bench's operating
point did not finish within its 10 minutes. ngspice finds no operating point of the whole
filter with the extracted core, so the filter rows run on the schematic of integrator 1. Both
items are in the pending list.

.. image:: layout_integ1.png

8 Curves
========

The response at each corner's best code is shown below.

.. image:: response_corners.png

The wake-up with 100 mV held at the input, with the ready level, is shown below.

.. image:: wakeup_tt.png

The differential output noise density at tt, best code, is shown below.

.. image:: noise_tt.png

The three plots are written by ``doc/plots.py`` from the runs of the sign-off run above.

9 Status
========

Every row of the specification is built and run at every corner. The rows below are not met,
and each stands in ``signoff/pending`` with its reason.

- noise: 262.0 uV at tt and 240.8 uV at slow_cold against 200 uV. Three attempts are recorded
  in the design notes.
- core_stability: OTA1 in the drawn and extracted core keeps 53.9 degrees at tt against 55, and
  at four corners the core bench's operating point did not finish within its 10 minutes.
- model_agreement and model_q: the model's edge lies up to 3.2% below the transistors', and
  its high-pair Q falls with the code to 5.27 at fast_cold (code 7). The planted model fault
  is not counted while model_q is missed.
- The whole filter simulates the schematic of integrator 1, because ngspice finds no
  operating point of the filter with the extracted core.

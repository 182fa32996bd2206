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

The table below gives the figures of the schematic (transistors, estimated wire loads). Each
comes from one run of the named bench with ``signoff sim`` at the corner given, at the commit
that holds this page. A blank cell was not run at that corner outside sign-off. ``signoff
run`` prints every corner that a row names, and those figures are not copied here.

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 14 28

   * - Row
     - Limit
     - tt
     - Other corner
     - Bench
   * - wakeup
     - at most 60 us
     - 25.7 us
     -
     - wakeup
   * - wakeup_final
     - at most 5%
     - 0.07%
     -
     - wakeup
   * - startup
     - at most 50 mV
     - 0.12 mV
     -
     - startup
   * - passband
     - at most 1.5 dB
     - 1.197 dB
     -
     - trim (code 3)
   * - band_edge
     - 230 to 270 kHz
     - 244.4 kHz
     -
     - trim (code 3)
   * - passband_mismatch
     - at most 1.5 dB
     - 1.317 dB, worst of 10 samples
     -
     - trim (best code of each sample)
   * - band_edge_mismatch
     - 230 to 270 kHz
     - 242.9 to 244.8 kHz, 10 samples
     -
     - trim (best code of each sample)
   * - untuned_edge
     - printed
     - 244.4 kHz
     -
     - trim
   * - attenuation_1mhz
     - printed
     - 77.1 dB
     -
     - trim (code 3)
   * - polarity
     - at most 10 deg
     - 1.09 deg
     -
     - trim (code 3)
   * - noise
     - at most 200 uV
     - 265.1 uV, not met
     -
     - noise (code 3)
   * - linearity
     - at most -60 dBc
     - -83.4 dBc
     -
     - thd
   * - active_current
     - at most 1.6 mA
     - 1.304 mA
     - 1.313 mA (fast_hot)
     - supply
   * - powerdown_current
     - at most 1 uA at fast_hot
     - 0.0008 uA
     - 0.0089 uA (fast_hot)
     - supply
   * - function_typical
     - at least 0 dB
     - 1.51 dB
     -
     - function
   * - stability_dm
     - at least 55 deg
     - 68.4 deg
     - 61.3 deg (fast_cold)
     - loop
   * - stability_cm
     - at least 45 deg
     - 59.8 deg
     - 58.1 deg (fast_cold)
     - loop
   * - temperature_drift
     - at most 1.5 dB, stretch
     - 1.243 dB
     -
     - drift (code 3 held from -40 to 85 C)

With the bias of OTA1 held off for 5 us after EN (``make late-bias``, tt), the filter settles
in 51.8 us and ends 0.07% from its gain.

6 Curves
========

The response at the codes that the trim search simulated at tt is shown below.

.. image:: response_tt.png

The wake-up with 100 mV held at the input, with the ready level, is shown below.

.. image:: wakeup_tt.png

Both plots are written by ``doc/plots.py`` from the runs of ``make characterise``.

7 Status
========

The filter is a schematic design. The drawn and extracted core (integrator 1), the
Verilog-A model and its agreement row, and the planted layout and model faults are not built
yet. The output noise (265.1 uV at tt) is above its 200 uV limit. Every open item is listed
in ``signoff/pending`` with its reason.

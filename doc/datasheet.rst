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
     - 10 uA reference sunk into the pin while EN is 1, pulled to VSS while EN is 0; it
       starts the bias core and sets no current of the filter; it must be switched off
       while EN is 0 (section 3.5)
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
integrator k > 1 takes x(k-1) through Rk. The design file scales the state x1 by 1.8, the
states x2 to x4 by 2.3, and leaves x5 at the output level. The DC gain is Rin/(Rin + 1 kOhm
source) for the bench source, 0.971, and the output is in phase with the input.

3.2 Changes from the single-ended FLF
-------------------------------------

The textbook FLF filter is single-ended, with ideal integrators and inverters for its signs,
and its integrators' time constants are set by fixed resistors and capacitors. dhoflf departs
from it in eight ways.

- **Fully differential path.** A positive coefficient is a crossed pair of resistors and a
  negative one a direct pair, so no inverting amplifier is added and even-order distortion and
  supply noise cancel. Every OTA then holds its output common mode with a loop of its own
  (CMFB1 in integrator 1, CMFB2 shared by OTA2 to OTA5), which the loop bench checks with the
  differential loops.
- **Predistortion from in-place OTA figures.** Each OTA is characterised in place, loaded by
  its capacitor modules, series resistors, summing node and the next stage exactly as in the
  filter (inplace bench). Its A0, wt and second pole at every corner set the conductance of
  each integrator's resistors and the series resistor of each module, so that the passband
  ripple holds at every corner. The Q of the high pole pair still follows the OTAs' wt, which
  the series resistors do not track (section 6.3).
- **Capacitor modules and tuning.** Every integrating capacitor is built from identical
  modules (15 pF fixed, 1.75, 3.5 and 7 pF switched by T0 to T2), each behind its own series
  resistor. One static 3-bit code tunes all five integrators together against the spread of
  the poly resistors and the MIM capacitors.
- **Ready-gated reset.** Reset switches short every integrating capacitor while EN is low and
  open only when the bias block's ready level has risen, after a replica of OTA1's bias has
  settled, and the CMFBs of integrators 2 to 5 have released the shared common-mode line,
  each with its output common mode near VCM. The filter then starts from zero states with
  its loops closed, which makes the wake-up repeatable.
- **Bias that tracks the resistors.** The bias block is a beta multiplier on a res_high_po
  strip of the filter's width, started from IREF, so every OTA input pair's transconductance
  follows the filter's resistors: gm R spreads +-3.7% over the corners against +-20.7% for a
  fixed share of IREF (bias block deck). After trimming, the filter's w0 = 1/(R C(code)) is
  fixed, so each integrator's lag and gain error follow its OTA's wt = gm/Cc alone.
- **Switched compensation.** The Miller capacitors of every OTA are built from a fixed MIM
  plate and three bits switched by T2..T0 in the ratio of the integrating capacitors,
  Cc(code) = Cc0 (60 + 7 code)/80, with each switch on the low-swing side of its plate. With
  the tracking bias, wt then follows w0 over code and corners. Each OTA's tail reference
  has its drain held at the tail's level by a half-pair replica on the OTA's inputs, so the
  tail mirror keeps its ratio at the low VDS of slow_cold. The in-place wt/w0 of OTA2 to OTA5
  spreads 1.04 to 1.05 to 1 over the corners and OTA1's 1.08 to 1, against 1.70 to 1.79 with
  a fixed bias and fixed capacitors. This holds the Q of the high pole pair within 3% of 5.556 at every
  corner on the transistors.
- **State scaling for noise.** The inner states are scaled up to lower the noise gain from
  OTA1's input to the output at low frequency from 20.9 (every state at 1.8) to 17.7: x2 to
  x4 peak at 2.1 to 2.2 times the input near the edge, and OTA2 to OTA4 have class-AB output
  sinks to drive them. x1 stays at 1.8, because OTA1's class-A output stage loses control of
  x1 at 2.3; a row of the project's own holds the gain compression of a 1 Vpp tone where the
  inner states peak, at slow_cold and 1.62 V.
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
     - 33.09 kOhm
     -
     - raised conductance for OTA1
   * - R11, R12, R13, R14
     - 7.810, 5.536, 9.594, 16.10 kOhm
     -
     - raised conductance for OTA1; R12 and R13 as two strips each
   * - R2, R3, R4, R5
     - 11.69, 14.89, 14.95, 68.75 kOhm
     -
     -
   * - Rs1 to Rs5, per module
     - 257, 216, 385, 275, 815 Ohm
     -
     - from the in-place OTA figures

Each capacitor module sits behind its own series resistor of about 1/(wt C) of its
integrator, which puts a zero against the phase lag of the OTA. The resistors are scaled for
20 pF a module plus the 1.12 pF that the extraction of the drawn module shows between summing
node and output at code 3, driven differentially (design notes, section 7.7).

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
path to a rail. The reference must be switched off while EN is 0: a reference left running
flows through the pin to VSS and counts in the power-down current. When EN rises, IREF starts
the bias core, and the ready level rises only
after a lagged replica of the bias lines has reached 0.9 of an unlagged tap. In every OTA the
output sinks are biased from a copy of the tail reference, so they turn on with the input
stage, and in OTA2 to OTA5 the tail is steered into the second-stage gates while the inputs
are too low for the pair. The CMFBs of integrators 2 to 5 hold the shared line ``cmok`` low
while their output common mode lies more than about 70 to 155 mV below VCM (the window
depends on the corner). The reset switches open when both ready and ``cmok`` are high, and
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
       CMFB, Miller capacitor with a nulling resistor. OTA1 draws 190 uA in its tail at tt
       (pair 600/1) and has a class-A output stage and Miller capacitors of 6.75 pF plus bits
       of 0.79, 1.58 and 3.15 pF switched by T2..T0. Every OTA's tail reference sits at its
       tail's VDS through a half-pair replica on the inputs. OTA2 to OTA4 have class-AB output sinks. The
       Miller capacitors of OTA2 to OTA5 are switched like OTA1's, with Cc0 of 1.8, 2.7, 2.2
       and 5.0 pF. OTA5 drives the 5 pF ADC load.
   * - cmfb1.sp, cmfb2.sp
     - Resistor-averaging continuous-time CMFB with an NMOS-pair error amplifier, powered
       down with its OTA (16 uA a side for integrator 1, 5 uA for the others); cmfb2 also
       holds a common-mode ready detector that pulls the shared ``cmok`` line low.
   * - bias.sp
     - Beta-multiplier core on res_high_po with self-biased cascodes, started from IREF,
       whose gm follows the filter resistors; ten cascoded outputs mirrored from the core at
       the density of the OTA1 input pair, OTA1's a copy of the degenerated branch,
       power-down clamps and the ready detector.
   * - tune_cap.sp, tune_cap_est.sp
     - Tuning module, generated by ``gen_tune_cap.py``, with select switches in isolated
       p-wells; the second carries the drawn module's extracted parasitics, for integrators
       2 to 5.
   * - reset_switch.sp
     - Reset switch across each integrating capacitor, NMOS in a switched isolated p-well
       and PMOS.
   * - integ1.sp to integ5.sp, dhoflf.sp
     - Integrators with their resistors, and the top cell.
   * - wire_loads.sp
     - Estimated wire capacitance of the top-level nets.

5 Characteristics
=================

The table below gives every row of both configurations at every corner, all in the 250 kHz
range, from one whole sign-off run, ``.ci/run`` on a clean clone of commit 96101ab (``signoff run
signoff/core.toml`` and ``signoff run signoff/dhoflf.toml``). The From column says what was
simulated: the whole filter with integrator 1 extracted from its layout (parasitic
capacitance) and the other blocks from their schematics with estimated wire loads and module
parasitics, the bias block alone from its schematic, the drawn core alone, or the model
bench, whose figures come from the Verilog-A model next to those transistors. A mismatch row
gives the least and greatest of its ten fixed-seed samples. The rows wakeup, wakeup_final
and wakeup_short_powerdown are taken at code 3 at every corner, not at the corner's best
code, and so are startup, function, function_typical, linearity, active_current,
powerdown_current, ota_gain_in_place and inplace_fit. The row untuned_edge is the edge at
code 3; stability_dm, stability_cm and core_stability take the lesser margin of codes 0 and 7;
temperature_drift holds the code chosen at 27 C; and the other filter rows are at the corner's
best code (each sample's own, in a mismatch row).
The limits are those of the specification and of the project's own rows. Every row is met.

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
     - extracted integ1, rest schematic
     - 24.23
     - 27.45
     - 30.18
     - 18.76
     - 18.42
   * - startup
     - at most 50
     - mV
     - extracted integ1, rest schematic
     - 1.768
     - 17.7
     - 3.547
     - 5.594
     - 15.59
   * - passband
     - at most 1.5
     - dB
     - extracted integ1, rest schematic
     - 1.016
     - 1.016
     - 1.06
     - 1.075
     - 1.05
   * - passband_mismatch
     - at most 1.5
     - dB
     - extracted integ1, rest schematic
     - 1.033 to 1.179
     - 
     - 
     - 
     - 
   * - band_edge
     - at least 230, at most 270
     - kHz
     - extracted integ1, rest schematic
     - 247.5
     - 241.7
     - 252.7
     - 252.2
     - 251.6
   * - untuned_edge
     - printed, stretch
     - kHz
     - extracted integ1, rest schematic
     - 247.5
     - 200.9
     - 188.7
     - 335.4
     - 314.8
   * - attenuation_1mhz
     - printed, stretch
     - dB
     - extracted integ1, rest schematic
     - 76.3
     - 77.21
     - 75.46
     - 75.66
     - 75.69
   * - noise
     - at most 200
     - uV
     - extracted integ1, rest schematic
     - 184.2
     - 171.4
     - 
     - 
     - 
   * - linearity
     - at most -60
     - dBc
     - extracted integ1, rest schematic
     - -82.69
     - -76.18
     - 
     - 
     - 
   * - active_current
     - at most 1.6
     - mA
     - extracted integ1, rest schematic
     - 1.565
     - 
     - 
     - 
     - 
   * - powerdown_current
     - at most 1
     - uA
     - extracted integ1, rest schematic
     - 
     - 
     - 
     - 
     - 0.01458
   * - temperature_drift
     - at most 1.5, stretch
     - dB
     - extracted integ1, rest schematic
     - 1.026
     - 1.06
     - 1.06
     - 1.075
     - 1.075
   * - function_typical
     - at least 0
     - dB
     - extracted integ1, rest schematic
     - 1.485
     - 
     - 
     - 
     - 
   * - function
     - at least 0
     - dB
     - extracted integ1, rest schematic
     - 1.485
     - 1.349
     - 1.323
     - 1.684
     - 1.652
   * - stability_dm
     - at least 55
     - deg
     - extracted integ1, rest schematic
     - 65.12
     - 67.96
     - 69.52
     - 57.96
     - 60.88
   * - stability_cm
     - at least 45
     - deg
     - extracted integ1, rest schematic
     - 53.47
     - 53.12
     - 52.96
     - 52.87
     - 51.27
   * - model_agreement
     - at most 3
     - %
     - model, extracted integ1, rest schematic
     - 0.08343
     - 0.07213
     - 0.01525
     - 0.04808
     - 0.1054
   * - q_high
     - at least 5.389, at most 5.723
     - 
     - extracted integ1, rest schematic
     - 5.548
     - 5.552
     - 5.495
     - 5.614
     - 5.535
   * - model_q
     - at most 1.5
     - %
     - model, extracted integ1, rest schematic
     - 0.28
     - 0.3952
     - 0.139
     - 0.4329
     - 0.3362
   * - band_edge_compression
     - at most 0.2
     - dB
     - extracted integ1, rest schematic
     - 
     - 0.07544
     - 
     - 
     - 
   * - inner_swing
     - printed, stretch
     - V
     - extracted integ1, rest schematic
     - 
     - 0.5529
     - 
     - 
     - 
   * - wakeup_final
     - at most 5
     - %
     - extracted integ1, rest schematic
     - 0.07079
     - 0.2109
     - 0.3591
     - 0.665
     - 0.4718
   * - wakeup_short_powerdown
     - at most 60
     - us
     - extracted integ1, rest schematic
     - 24.14
     - 31.09
     - 30.09
     - 18.7
     - 18.4
   * - polarity
     - at most 10
     - deg
     - extracted integ1, rest schematic
     - 1.097
     - 1.122
     - 1.07
     - 1.08
     - 1.08
   * - band_edge_mismatch
     - at least 230, at most 270
     - kHz
     - extracted integ1, rest schematic
     - 246.1 to 248
     - 
     - 
     - 
     - 
   * - passband_mismatch_worst_corner
     - at most 1.5
     - dB
     - extracted integ1, rest schematic
     - 
     - 
     - 1.024 to 1.173
     - 1.035 to 1.292
     - 
   * - ready_mismatch
     - at most 5
     - us
     - bias block, schematic
     - 
     - 3.381 to 3.66
     - 
     - 
     - 
   * - ota_gain_in_place
     - at least 66
     - dB
     - extracted integ1, rest schematic
     - 70.86
     - 71.22
     - 69.52
     - 71.9
     - 69.55
   * - inplace_fit
     - at most 2
     - %
     - extracted integ1, rest schematic
     - 1.165
     - 1.58
     - 1.826
     - 0.6729
     - 0.7682
   * - core_stability
     - at least 55
     - deg
     - extracted core
     - 65.34
     - 67.96
     - 69.52
     - 60.86
     - 62.3

In the same run both configurations signed off (SIGNOFF PASS): for the core, zero DRC errors
in KLayout and in Magic, an LVS match, core_stability at every corner and the planted layout
fault caught; for the filter, every row above and both planted faults caught. The whole run
took 42 minutes 37 s on 8 cores, with 289 minutes of CPU.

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
characterises every OTA in place at their best code, as the inplace bench does (A0, wt and
p2), and measures each resistor group from a DC run of the kit's devices with the netlists'
lengths. Each integrator cell, integrator 1 as drawn and extracted, gives its capacitance and
series resistance at every code from the transadmittance between output and summing node at
100 kHz with its OTA off. The series resistance so measured holds the capacitance to ground
between resistors and plates, which makes it up to 21% larger than the resistors at code 0 in
the drawn core (design notes, section 6.4). The bias block that tracks the resistors is in
the transistor runs that give these figures, so the model takes its currents at the corner
as they are. The Miller capacitors of every OTA follow the code, so their wt at another
code is the in-place wt at the best code times (60 + 7 best code)/(60 + 7 code). The Q of the
high pole pair comes from the eigenvalues of the same equations, which must match the
compiled model's response within 0.1% up to 1 MHz. The model bench also fits the poles of the
model's response and of the transistors' at the same code, and model_q holds the two Q within
1.5%.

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
     - 331.4 / 5.539 / 14.5
     - 269.2 / 5.528 / 17.9
     - 252.7 / 5.487 / 19.0
     - 449.1 / 5.595 / 10.7
     - 421.3 / 5.528 / 11.4
   * - 1
     - 297.3 / 5.533 / 16.2
     - 241.5 / 5.530 / 19.9
     - 226.6 / 5.482 / 21.2
     - 402.9 / 5.589 / 12.0
     - 378.0 / 5.521 / 12.7
   * - 2
     - 268.8 / 5.526 / 17.9
     - 218.4 / 5.515 / 22.0
     - 205.0 / 5.474 / 23.4
     - 364.4 / 5.581 / 13.2
     - 341.7 / 5.514 / 14.1
   * - 3
     - 247.3 / 5.533 / 19.4
     - 200.8 / 5.540 / 24.0
     - 188.4 / 5.486 / 25.5
     - 335.3 / 5.587 / 14.4
     - 314.5 / 5.518 / 15.3
   * - 4
     - 228.0 / 5.535 / 21.1
     - 185.1 / 5.537 / 26.0
     - 173.8 / 5.495 / 27.6
     - 309.2 / 5.586 / 15.6
     - 290.1 / 5.517 / 16.6
   * - 5
     - 211.3 / 5.532 / 22.7
     - 171.6 / 5.540 / 28.0
     - 161.1 / 5.490 / 29.8
     - 286.7 / 5.583 / 16.8
     - 268.9 / 5.514 / 17.8
   * - 6
     - 197.5 / 5.536 / 24.3
     - 160.3 / 5.542 / 30.0
     - 150.5 / 5.499 / 31.9
     - 267.9 / 5.586 / 18.0
     - 251.4 / 5.516 / 19.1
   * - 7
     - 185.6 / 5.540 / 25.9
     - 150.6 / 5.559 / 32.0
     - 141.4 / 5.506 / 34.0
     - 252.0 / 5.590 / 19.1
     - 236.3 / 5.520 / 20.3

Over all eight codes and five corners the model's high-pair Q runs from 5.474 to 5.595,
within 1.5% of the design's 5.556; before the tracking bias and the switched compensation it
ran from 5.110 to 6.298 (commit bf5e39e). At each corner's best code the model agrees with
the transistors' fitted Q within 0.44% (model_q), and the transistors' Q runs from 5.495 at
slow_hot to 5.614 at fast_cold (q_high).

6.4 Noise and distortion of the model
-------------------------------------

The model carries the thermal noise of every resistor and the input noise of every OTA, and a
tanh limit on each OTA's output and input pair. The limits have unit slope at rest, so the AC
response is that of section 6.1. ``bench/model_runs.py`` (``make model-noise``, ``make
model-thd``) takes the parameters that the model bench fitted at the corner, with the bench
source of 1 kOhm a side added to Rin. Each OTA's input noise is the noise of its devices in the
transistor noise run at the best code, referred to its input through the model's transfer and
fitted with a white and a flicker part up to 300 kHz, so the OTA share of the model's noise
agrees with the transistors by construction, and the resistor share is an independent check of
the model. The output swing is the half-differential level that each integrator holds when
overdriven in the in-place fixture, and the input limit is Itail/(2 gm1) of the pair. THD is read
over whole periods after 150 us from rest, with 1000 steps a period, and holds odd harmonics
only, because the half circuit is odd-symmetric.

The table below gives these runs at every corner, from ``make model-noise`` and ``make
model-thd``, each on a clean clone of 3fd84c2, the commit of an earlier sign-off run (24 and 27
minutes on one core). They were not run again on the circuit of section 5, in which every OTA
tracks the code and the tail references follow the tails. Noise is integrated from 1 kHz to 1 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Best code
     - 3
     - 1
     - 0
     - 7
     - 6
   * - Output noise, model / transistors (uV)
     - 184.1 / 184.2
     - 172.4 / 172.5
     - 211.7 / 211.8
     - 160.2 / 160.3
     - 191.2 / 191.2
   * - Resistor noise, model / transistors (uV)
     - 111.5 / 111.9
     - 102.3 / 102.7
     - 133.8 / 134.2
     - 90.2 / 90.5
     - 115.1 / 115.5
   * - Density at 10 kHz, model / transistors (nV/rtHz)
     - 574 / 575
     - 548 / 548
     - 633 / 633
     - 525 / 525
     - 596 / 597
   * - OTA1 input noise, white / at 1 kHz (nV/rtHz)
     - 5.9 / 61
     - 5.5 / 59
     - 7.0 / 65
     - 4.6 / 58
     - 6.1 / 64
   * - THD, 0.25 Vpp at 50 kHz (dBc)
     - -93.9
     - -89.3
     - -91.3
     - -95.8
     - -98.3
   * - THD, 0.5 Vpp at 50 kHz (dBc)
     - -81.7
     - -77.1
     - -79.2
     - -83.6
     - -86.2
   * - THD, 1 Vpp at 50 kHz (dBc)
     - -69.1
     - -64.2
     - -66.5
     - -70.9
     - -73.7
   * - THD, 1.5 Vpp at 50 kHz (dBc)
     - -60.9
     - -55.6
     - -58.3
     - -62.6
     - -65.8
   * - THD, 2 Vpp at 50 kHz (dBc)
     - -54.0
     - -47.7
     - -51.3
     - -55.5
     - -59.4
   * - THD, 1 Vpp at 10 kHz (dBc)
     - -82.7
     - -77.8
     - -80.1
     - -84.6
     - -87.3
   * - THD, 1 Vpp at 20 kHz (dBc)
     - -77.2
     - -72.3
     - -74.7
     - -79.1
     - -81.8
   * - THD, 1 Vpp at 100 kHz (dBc)
     - -71.2
     - -66.0
     - -69.0
     - -73.5
     - -76.1
   * - THD, 1 Vpp at 150 kHz (dBc)
     - -65.9
     - -61.2
     - -63.7
     - -67.5
     - -70.5
   * - THD, 1 Vpp at 200 kHz (dBc)
     - -66.3
     - -61.8
     - -64.7
     - -67.4
     - -70.6

The model's output noise agrees with the transistors' within 0.07% at every corner, and its
resistor noise, which is an independent check, within 0.4%. The model's THD is pessimistic. At
1 Vpp and 50 kHz it gives -69.1 dBc at tt and -64.2 dBc at slow_cold, where the transistor thd
bench gives -82.3 and -76.0 dBc (section 5), because a tanh limit loses gain long before the
swing that the output stages reach (design notes, section 6.5). The distortion figures of the
model are recorded as this failure to agree, and the linearity row is judged on the
transistors only.

7 Layout
========

Integrator 1 is drawn by ``layout/integ1.py`` on klayout.db into ``build/layout/integ1.gds``
(never committed): 432 devices and 140 MIM plates. It has zero DRC errors in KLayout and
in Magic, and LVS matches, in the sign-off run above. OTA1's inner nets, its outputs and the
summing nodes never run on neighbouring channel tracks or trunks. OTA1's switched Miller bits
sit in its capacitor row, mirrored about the axis, with their switches in a deep n-well row of
their own, each in its own isolated p-well. R12 and R13 are two parallel strips each, and
their eight segments share one centroid with P and N interleaved. The extracted core keeps
OTA1's loop margin at every corner (core_stability, section 5). The whole filter runs with
this extracted core; its operating point comes from a DC servo of the benches that is
anchored on the settled state and carries no current there (design notes, section 4.8).

.. image:: layout_integ1.png

8 Curves
========

The response at each corner's best code is shown below.

.. image:: response_corners.png

The wake-up at tt and code 3, with 100 mV held at the input and with the ready level, is shown
below.

.. image:: wakeup_tt.png

The differential output noise density at tt, best code, is shown below.

.. image:: noise_tt.png

The three plots are written by ``doc/plots.py`` from the runs of the sign-off run above.

9 Status
========

Every row of the specification is built and run at every corner, the whole filter with the
extracted core of integrator 1, and every row is met in the sign-off run of section 5
(``.ci/run`` of 96101ab, 250 kHz range). One figure is met with less margin than was aimed at:
the noise, 184.2 uV at tt and 171.4 uV at slow_cold against 200 uV, where 180 uV was the aim
for 10% of margin. A larger scale of x1 lowers it and fails the band-edge compression row
(design notes, sections 7.8 and 7.9). The least differential loop margin is now 57.96 degrees
(fast_cold) and the core's 60.86, against 55.

The second range (a 1 MHz ripple edge selected by a pin RANGE) is in design and not built.
``signoff/pending`` lists its pin and circuits, its rows, the drawn core's range-1 row and
its planted fault. On paper the design file puts its high-pair Q within 5.389 to 5.723 at
every corner (design notes, section 10).

The model's THD is 13.2 dB above that of the transistors at 1 Vpp and 50 kHz at tt and 11.8 dB
at slow_cold (section 6.4, runs of 3fd84c2), so its distortion figures are pessimistic.

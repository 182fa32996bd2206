.. ==============================================================================
.. design_notes.rst    Design failures met and their fixes
.. ==============================================================================

====================
dhoflf design notes
====================

1 Circuit
=========

1.1 Reset switch dead at mid-rail
---------------------------------

The first reset switch was a transmission gate with its NMOS body at VSS. At slow_cold and
1.62 V, with both ends near VCM, the NMOS had about 2.6 uS per um of width and the PMOS less,
so the integrators were not cleared in power-down. The NMOS now sits in an isolated p-well
(deep n-well to VDD) that is tied to the switch while RST is high and to VSS while it is low.
The same switch gives about 42 uS per um there. The tuning-array select switches use the
same well switching.

1.2 Ready level before OTA1 was biased
--------------------------------------

The first ready detector watched a tap at the head of the bias line, so ``rdy`` could rise
while the OTA1 mirror, last on the line, was still charging. The reset switches then let go
of an integrator whose loop through OTA1 was not yet closed (DR2). The replica that the
detector compares is now fed behind RL and CL, so it always lags ``ib_ota1``.

1.3 Transistors narrower than 0.42 um
-------------------------------------

Devices drawn narrower than 0.42 um made ngspice stop for want of a model bin of the kit's
MOSFETs. Every MOSFET is now 0.42 um wide or more.

1.4 CMFB cell names
-------------------

When the CMFB was split into ``cmfb1`` (integrator 1, 10 uA tail) and ``cmfb2`` (integrators
2 to 5, 5 uA tail), the integrators still called ``cmfb`` and every whole-filter run stopped on
an unknown subcircuit. Each integrator now names its own CMFB cell, and the sign-off library
lists both.

1.5 Passband ripple at the typical corner
-----------------------------------------

With every integrator predistorted as the design file computes it (series resistor
1/(wt C) per module and input conductances raised by Gsum/(wt C)), the first whole-filter run
at tt gave 1.574 dB of ripple (trim bench, code 3). The high-Q peak stood at +0.58 dB near
235 kHz, so the high-Q pair was about 8% above 5.556. The design file reproduces 1.571 dB
when it is given the OTA figures from the open-loop block bench at tt (wt 70, 49, 30, 29 and
10 MHz) and no predistortion at all, so the transistors behave as if the predistortion were
cancelled by a further lag of the same size that the OTA model does not hold.

Integrator 3 is the most sensitive (+8.8% of high Q for 1% of its gain), so R3 was returned
to its ideal 15.92 kOhm. Integrators 2 and 1 were also tried with twice their series
resistance (1.35 and 1.33 dB). With R3 at its ideal value the trim bench gives 1.153 dB at
tt, code 3.

The larger Miller capacitors of OTA1 and OTA2 (section 1.6) added lag in integrators 1 and 2
and raised the ripple at tt to 1.533 dB. Twice and three times the series resistance of
integrator 2 gave 1.305 and 1.197 dB, and three times is drawn (360 Ohm a module). The
peak of the middle pair (+0.20 dB at 148 kHz) then sets the ripple.

The cause of the extra lag is still open. The in-situ lag of integrators 1 and 2 is about
twice what the open-loop OTA figures predict. Until the Verilog-A model holds in-situ OTA
figures, the design file prints the predistorted response with the high Q 14.7% low, which
is the size of this disagreement.

1.6 Differential loop margin at fast_cold
-----------------------------------------

The loop bench at fast_cold gave 53.0 degrees for integrator 1 at code 7 and 56.9 for
integrator 2, against 55. The open-loop block bench at fast_cold showed OTA1 at 61 and OTA2
at 52 degrees, and a larger nulling resistor only raised the unity-gain frequency. The Miller
capacitors were raised from 2.3 to 3.1 pF (OTA1) and from 1.1 to 1.35 pF (OTA2), which gave
76 and 63 degrees open loop and 61.3 degrees in place (integrator 4 is then the
least).

1.7 Output noise
----------------

The noise bench gives 265.1 uV at tt against the limit of 200 uV. A run with per-device
summaries (same deck, ``noise ... 1``) splits it as follows: flicker noise of the OTA input
pairs and first-stage loads 198 uV, thermal noise of the resistors 134 uV (R3, R2, R4 and R5
the largest) and thermal noise of the transistors the rest. The input pair of OTA1 alone
gives 168 uV and that of OTA3 82 uV (split taken before the Miller capacitors of section 1.6
were raised, at 264.9 uV). Larger pairs and loads in OTA1 and OTA3 are the next step, and the
row stays pending until then.

1.8 Wake-up with the bias of OTA1 late
--------------------------------------

``make late-bias`` repeats the wake-up run at tt with a switch in the bias line of OTA1 that
closes 5 us after EN. The ready level does not see this switch, so the reset switches let go
before OTA1 is biased. The filter still settles, in 51.8 us to 1% against 25.7 us without the
delay, and ends 0.07% from the gain of the filter. The outer loops do not run away, but the
margin to the 60 us limit falls to 8 us, so the ready replica must stay behind the OTA1
mirror in the drawn core.

1.9 Outputs at VSS after enable at slow_cold
---------------------------------------------

At slow_cold both filter outputs fall to VSS within 0.5 us of EN and stay there for about
3.5 us, and the wake-up reads 34.4 us against 25.7 us at tt (wakeup bench, slow_cold, run
with the OTA1 and OTA5 gate nodes saved). The sequence is as follows. In power-down the
second-stage gates (gp, gn) are held at VDD so that the outputs are high-impedance. At EN the
class-A sinks of the output stages are biased within 0.2 us, while the PMOS drivers are still
off, so every output is pulled to VSS. The reset switches are still closed until rdy rises
(2 us later), so each summing node follows its output down and the NMOS input pairs turn off.
The second-stage gates are then pulled down only by the 0.5 uA start-up sinks, and it takes
about 3 us before the common-mode loops bring the outputs back to VCM. The row holds with
26 us of margin. A stronger pull-down of the second-stage gates while the pairs are off, or a
sink bias that follows the first stage, would keep the outputs near VCM. Both change the OTA
cells, and the gain in wake-up is bounded by the 9 us between slow_cold and tt.

1.10 Reset held for the common mode
-----------------------------------

The wake-up of section 1.9 was read again with every integrator output saved (wakeup bench,
slow_cold, integrator 1 extracted). Every output common mode fell below 0.2 V 1.7 us after
EN, while the reset switches were still closed. The sink references are charged from the
bias pin in 0.4 us, but the tail reference of OTA1 charges 8 pF of tail gate from 2.5 uA and
needs about 1.5 us, and in OTA2 to OTA5 the CMFB balances the loads against the tail before
the drivers are on. Ready released the reset at 3.75 us with every output still at VSS, and
the common modes came back at different times, from 4.0 us (x2) to 6.6 us (x1), with the
loops open. The differential output then peaked at 131 mV against 97.3 mV final, where a
clean start gives about 107 mV, and the wake-up read 38.05 us against 27.8 us for the same
run with integrator 1 on its schematic, so the time followed a kick that nothing set.

The changes are listed below.

=============================  =====================================================
Change                         Devices
=============================  =====================================================
Sinks with the tail            XMB7, XMB8 in every OTA: the sink reference (XMB3)
                               mirrors a copy of the tail reference instead of the
                               bias pin, so the sinks turn on with the tail
Tail into gp and gn            XM31, XM32 in OTA2 to OTA5, gated from their own
                               level na (XMB9, XMB10): off while the pair conducts,
                               they take the tail current into gp and gn when the
                               inputs are too low for the pair
Common-mode ready              XMD1 to XMD4 in CMFB2 pull the shared line cmok low
                               while the output common mode is well below VCM; in
                               the top cell XMUP pulls cmok up only while a CMFB
                               holds it, and XMRA to XMRD release rst only when both
                               rdy and cmok are high
=============================  =====================================================

Each detector compares a copy of the error pair's dref branch with a copy of the CMFB tail
reference, so its trip point is set by width ratios, about 70 to 155 mV below VCM over the
corners (DC sweep of CMFB2 with 5 uA of bias). No DC current flows in power-down, where det
is parked high and cmok low. The window is wide on purpose, because a narrow one can hold
the reset for good (see below).

Several variants were simulated and not kept. They are listed below with what they cost.

==========================================  ===============================================
Variant                                     Result
==========================================  ===============================================
Start-up pair gated from nb                 Tail node coupled into the tail gate through
                                            the pair's gate capacitance: integrator 2's
                                            common-mode margin 57.4 degrees against 59.6
                                            without the pair (loop bench, fast_hot,
                                            schematic); 59.1 with its own level na
Start-up pair and detector in the core      Integrator 1's common-mode margin 49.5 degrees
                                            at fast_hot code 0 against 55.1 (extracted);
                                            the detector alone 51.5, through 38 fF from
                                            its det track to avg
Tail reference of OTA1 doubled              Integrator 1's common mode settled 70 mV below
                                            VCM at slow_cold and stayed there (CMFB1 tails
                                            at 83 mV of VDS); the first detector window,
                                            about 75 mV there, held the reset for good
Sink mirror of 2 um and 4 um fingers        20% less sink current (1.345 mA at tt), 51.7
                                            degrees differential at fast_cold (start-up
                                            pairs then on nb)
==========================================  ===============================================

Integrator 1 therefore has no detector, and OTA1 changes only in its sink reference. In
reset its output is tied through the summing resistors (2.4 kOhm in all) to the other
outputs, so it follows them back to VCM. The copy of OTA1's tail reference is 4% over half
(XMB7 5.2 um), because at exactly half the output stage ran 3% below its former current at
slow_cold and integrator 1's differential margin there fell from 63.67 to 63.00 degrees.

The slow_cold waveform before and after is compared below (wakeup bench, integrator 1
extracted, times after EN).

=======================================  ==================  ==================
Event                                    Before              After
=======================================  ==================  ==================
Output common modes below 0.2 V          1.7 to 6.6 us       2.08 to 2.65 us
Lowest output common mode                0.00 V              0.01 V (x5)
Last output 50 mV away from VCM          8.9 us              3.55 us (x5)
rdy rises                                3.77 us             3.57 us
Reset released (rst falls)               3.75 us             3.57 us
Differential output at release           0.2 mV              1 mV
Peak differential output after release   131.3 mV            107.4 mV
Time to 1%                               38.05 us            29.55 us
=======================================  ==================  ==================

The outputs still dip for about 0.5 us at slow_cold (integrator 1 to 0.13 V), because the
CMFBs of OTA2 to OTA5 balance the loads against the tail with gp and gn at VDD. The reset
holds the integrators through the dip, and the last output (x5) is back within 50 mV of VCM
just before ready. The integrator cells of 2 to 5 gain the port cmok; integrator 1 keeps its
ports, and the drawn core passes DRC and LVS with OTA1's two new devices.

The wake-up at every corner is given below, in us to 1% (wakeup bench, integrator 1
extracted; before from the whole sign-off run of 3fd84c2, slow_cold reproduced).

==========  ======  =========  ========  =========  ========
Figure      tt      slow_cold  slow_hot  fast_cold  fast_hot
==========  ======  =========  ========  =========  ========
Before      25.22   38.05      34.88     22.34      18.44
After       22.83   29.55      29.06     17.63      18.45
==========  ======  =========  ========  =========  ========

A wake-up after 2 us of power-down from a settled state (rewake bench) now settles as one
after a long power-down. The figures are given below, in us to 1%.

==========  ==============  ==============  ==============  ==============
Corner      wakeup before   rewake before   wakeup after    rewake after
==========  ==============  ==============  ==============  ==============
tt          25.22           22.92           22.83           22.91
slow_cold   38.05           36.24           29.55           29.53
==========  ==============  ==============  ==============  ==============

The rows that the change could move were run again, each with ``signoff sim`` at the corners
shown and integrator 1 extracted. They are compared below with the whole sign-off run.

==========================  ==========  ====================  ====================
Row                         Corners     Before                After
==========================  ==========  ====================  ====================
stability_dm (degrees)      tt          60.18                 61.02
stability_dm                slow_cold   63.67                 63.72
stability_dm                slow_hot    64.55                 65.28
stability_dm                fast_cold   55.62                 56.47
stability_dm                fast_hot    56.82                 57.97
stability_cm (degrees)      tt          56.00                 56.95
stability_cm                slow_cold   54.72                 56.35
stability_cm                slow_hot    54.54                 56.23
stability_cm                fast_cold   56.28                 56.64
stability_cm                fast_hot    55.07                 55.63
startup (mV)                all five    0.54 to 7.48          0.52 to 7.24
active_current (mA)         tt          1.515                 1.571
powerdown_current (uA)      fast_hot    0.013                 0.014
ready_mismatch (us)         slow_cold   3.423 to 3.695        3.423 to 3.695
wakeup_final (%)            all five    0.06 to 0.65          0.06 to 0.65
==========================  ==========  ====================  ====================

The least margins stay with integrator 1, as before. The start-up pairs and detectors take
about 1 degree of common-mode margin from integrators 2 to 4 at fast_hot (58.6 against 59.8
for integrator 2), which stays above integrator 1's.

2 Simulation
============

2.1 Operating point of the whole filter
---------------------------------------

The direct Newton iteration never converges on the whole filter, and dynamic gmin stepping
fails too. True gmin stepping converges in about 15 s when it is started at once
(``.option noopiter``), so the AC, noise and loop benches first used that; section 2.2 gives
the method that replaced it. A zero-volt source between an
OTA and its load makes every method fail, transient operating point included, so the loop
bench injects its test voltage as a Norton source across 0.1 Ohm. The loop bench finds one
operating point for each tuning code and hands it to its 20 AC runs as ``.nodeset``, which
then converge directly.

The transient benches start from every node at 0 V (``uic``). Before this, the function
bench took 6 min 53 s at tt, mostly on a failed operating point and a 10 ns step limit. It
now takes 1 min 49 s with a 25 ns step limit and a 100 us record.

2.2 Operating point lost on one mismatch sample
-----------------------------------------------

In the whole sign-off run (ten mismatch samples at tt), the trim bench stopped on sample 4:
at code 4 dynamic and true gmin stepping, source stepping and the transient operating point
all failed, and so did a ``.nodeset`` taken from the operating point at code 2. The circuit
itself is sound there: a 100 us wake-up at code 4 on the same sample settles with every
integrator output near VCM and the filter outputs 33 mV apart (offset of that sample). The
fault is the conditioning of the DC problem, not the filter.

Two more cases had passed unnoticed. The logs of the next whole run showed the loop bench at
slow_cold (both codes, still on gmin stepping then) meeting the same failure of every DC
method, after which ngspice had gone on from its transient operating point without an error;
the noise deck of the earlier method, rerun at slow_cold, did the same. Its end state is not the operating point: for the
noise run at slow_cold, code 1, it left integrator 2 at 0.51 and 1.11 V and integrator 4 at
0.52 V, against 0.81 V on every output after a wake-up. The noise printed there, 247.9 uV,
belonged to that false state; from the settled state it is 242.8 uV. The loop margins at
slow_cold came out the same from both states (55.8 degrees common mode, 67.4 differential).

Fix: the AC, noise and loop benches now take each code's operating point from a wake-up at
that code (EN rising at 1 us, 100 us with a 200 ns step limit, about 12 s at tt) and give
its final node voltages as ``.nodeset``; the direct Newton iteration then converges at once. The tt
figures did not move (trim at tt: 1.197 dB, 244.4 kHz), and sample 4 gives code 3, 1.161 dB
and 244.7 kHz (trim command on the sample's header and cells, outside signoff). The ten
samples then give passband ripple from 1.161 to 1.317 dB and band edges from 242.9 to
244.8 kHz (schematic, tt, ``signoff sim`` of the trim bench with its ten samples).
The command benches now treat ngspice's fallback to a transient operating point as a failed
run, since its end state is undecided. With the fix, the noise at slow_cold is 242.8 uV
(whole sign-off run) and the loop margins at slow_cold are unchanged (``signoff sim`` of the
loop bench at slow_cold).

2.3 Operating point checked against the settled state
-----------------------------------------------------

The core's loop bench (integrator 1 probed alone, schematic, tt) failed at code 7: from the
settled state written by ``wrnodev`` (six digits) the direct Newton iteration, both gmin
methods and source stepping failed, and ngspice fell back to its transient operating point,
which the benches treat as a failed run. The same state written to 12 digits from a raw file
of the last microsecond of the wake-up lets true gmin stepping converge in 16 s. The
settled state is therefore taken from that raw file. Because any fallback method can in
principle end in another state of this ill-conditioned circuit, every AC, noise and loop run
now writes its operating point and the bench compares it node by node with the settled state
(2 mV at most). With this the core bench gives 77.3 and 73.4 degrees at codes 0 and 7 at tt
(schematic), the trim bench at tt is unchanged (1.197 dB, 244.4 kHz), and the loop bench at tt
gives the same margins as before (68.4 degrees differential, 59.8 common mode).

With integrator 1 probed alone, the other joins being plain nets, the operating point still
failed at slow_cold, slow_hot and fast_hot: every DC method, the transient one included, ended
with NaN node voltages, from a 6-digit or a 12-digit state alike (whole run of the core
configuration, schematic). With the probe resistors in all five joins and only integrator 1
injecting, as in the filter's own loop bench, the direct iteration converges at once
(fast_hot: 72.3 and 67.2 degrees). The core bench now keeps every probe in place.

3 Output noise
==============

3.1 Split by device
-------------------

``bench/noise_split.py`` reruns the deck that the noise bench leaves in its run folder
(``build/signoff/dhoflf.sim.noise/spec/noise/CORNER``) with per-device summaries, and adds
the contributions in power by device group. It runs outside sign-off in about 5 s, because
the operating point comes from the nodeset of the bench. With ``--netlist`` it takes the
leaf cells from ``netlist/`` instead of the run folder, so that a size change can be judged
before the bench runs again. Such a figure still uses the nodeset of the old sizes and is a
guide only. The split of the first cut at tt (noise bench at code 3, 265.1 uV) is given
below, in uV rms from 1 kHz to 1 MHz, where each group holds both halves of a pair.

============================  =========  =========  =========
Group                         Flicker    Thermal    Total
============================  =========  =========  =========
OTA1 input pair               155.9      66.6       169.5
OTA3 input pair               70.5       42.8       82.4
OTA1 first-stage loads        62.1       40.7       74.2
R3                            0.0        74.2       74.2
OTA2 input pair               46.4       34.9       58.0
R2                            0.0        56.5       56.5
OTA4 input pair               43.2       27.9       51.4
All resistors                 0.0        136.2      136.2
All MOSFETs                   199.3      109.5      227.0
============================  =========  =========  =========

The resistors alone take 136 uV. For 180 uV the transistors may add 118 uV in all, and for
the specification's 200 uV 147 uV, against 227 uV in the first cut. The thermal noise of the
transistors alone (110 uV) is therefore close to the whole allowance at 180 uV.

3.2 Attempt 1: larger input pairs in OTA1 and OTA3
--------------------------------------------------

The pair of OTA1 went from W/L 240/1 to 480/2 (nf 40) and that of OTA3 from 105/1.5 to
210/3 (nf 20), four times the area at the same current density. The split script with the
new cells gives 219.4 uV at tt: OTA1 pair 102.7 uV (flicker 79.0), R3 74.2, OTA1 loads 72.3,
OTA2 pair 58.0, OTA3 pair 56.1. The loop bench then gave 39.2 degrees differential margin at
slow_cold (integrator 1, code 7) and 33.5 at fast_cold (integrator 3, code 7), with 58.6 and
58.1 degrees common mode. The row needs 55 degrees. Wake-up and supply were not run. Both
larger pairs cost the margin of their own integrator, as DR12 foresaw.

3.3 Attempt 2: Miller capacitors, and OTA2 and OTA4 pairs
---------------------------------------------------------

The Miller capacitors of OTA1 (3.1 to 4.7 pF) and OTA3 (1.8 to 2.7 pF) were raised by half,
and the pairs of OTA2 and OTA4 went from 105/1.5 to 150/2.1, twice the area. The split
script gives 217.1 uV at tt. Integrators 1 and 3 recovered (53.1 and 66.5 degrees at
slow_cold, 55.0 and 56.0 at fast_cold), but integrators 2 and 4 fell from about 70 to 49.9
degrees at slow_cold and 46.0 at fast_cold (code 7), so every larger pair needs its Miller
capacitor raised with it.

3.4 Attempt 3: longer OTA1 loads, best stable figure
---------------------------------------------------

The loads of OTA1 went from W/L 90/0.75 at 0.5 uA per square to 60/1.5 at 1.5 uA per
square, with about the same gate area on ``cmc``, so their gm falls from 790 to 540 uS at tt.
The CMFB1 diodes follow at L 1.5. The Miller capacitors were 6.0 pF (OTA1), 2.0 pF
(OTA2), 3.0 pF (OTA3) and 2.4 pF (OTA4). The loads cannot go further towards strong
inversion while their gate sits on ``cmc``, because the kit's pfet_01v8 needs a high VSG
(one diode-connected device at 60 uA, ngspice operating point on the kit's tt and ss
models, outside the benches):

=====================  ============  ============  ============
W/L (um)               VSG, tt       VSG, ss -40C  gm, tt (uS)
=====================  ============  ============  ============
90/0.75                1.10 V        1.22 V        790
60/1.5                 1.23 V        1.32 V        540
30/2.25                1.39 V        1.47 V        321
40/4                   1.46 V        1.53 V        276
=====================  ============  ============  ============

At slow_cold and 1.62 V the 60/1.5 loads leave ``cmc`` at 0.31 V, 0.16 V above the source of
the CMFB1 error pair. Longer loads would put that device in triode.

With the first CMFB1 diodes (W 10, six times smaller than the loads) the start-up bench gave
27.1 mV of common-mode error on integrator 1 at tt and 33.3 mV at slow_cold, against 0.12 mV
in the first cut. The operating point showed the CMFB1 error pair off balance (``cmc``
0.584 V, ``dref`` 0.603 V at tt), because the loads ran at a VSD about 0.12 V lower than
the VSG of their diode and a long PMOS at high current density still shows channel-length
modulation. The diodes were made W 9, a ratio of 6.7, which gives 0.96 mV at tt and 5.7 mV at
slow_cold (start-up bench; 3.5 mV at slow_cold for the first cut).

The figures of this state follow, all from ``signoff sim`` on the schematic.

======================================  =====================  ========================================
Figure                                  Value                  Run
======================================  =====================  ========================================
Noise, tt (code 3)                      214.2 uV               noise, tt
Noise, slow_cold (code 1)               190.0 uV               noise, slow_cold
Largest at tt                           OTA1 pair 104.6 uV     split of the noise run, tt
                                        (flicker 79.8),
                                        R3 75.5, R2 58.9,
                                        OTA3 pair 57.1,
                                        OTA1 loads 56.4,
                                        OTA2 pair 49.9
Largest at slow_cold                    OTA1 pair 91.5 uV,     split of the noise run, slow_cold
                                        R3 68.6, R2 53.4,
                                        OTA1 loads 49.2,
                                        OTA3 pair 48.6
Differential margin, slow_cold          59.8 deg (int. 1,      loop, slow_cold
                                        code 7)
Common-mode margin, slow_cold           60.4 deg (int. 1)      loop, slow_cold
Differential margin, fast_cold          61.5 deg (int. 3,      loop, fast_cold
                                        code 7)
Common-mode margin, fast_cold           57.4 deg (int. 1)      loop, fast_cold
Wake-up, tt                             31.0 us                wakeup, tt
Active current, tt                      1.304 mA               supply, tt
Start-up CM error                       0.96 mV tt,            startup, tt and slow_cold
                                        5.7 mV slow_cold
Ripple and edge, tt (code 3)            2.272 dB, 243.5 kHz    trim, tt
======================================  =====================  ========================================

The larger Miller capacitors add lag in integrators 1 to 4, and the ripple at tt rose from
1.197 to 2.272 dB, so the predistortion must be redone for these OTAs. The extra peaking
also raises the resistor noise (136.2 to 139.5 uV at tt), which the predistortion will partly
give back.

3.5 Attempt 4: more current in OTA1 and OTA3
--------------------------------------------

The first stages of OTA1 (tail 120 to 180 uA) and OTA3 (40 to 60 uA) were given 1.5 times
their current for the thermal noise of their pairs, with the pairs at six times their first
area at the same current density (720/2 and 315/3), the cascodes and loads scaled with them
and the Miller capacitors raised to 9.0 and 4.5 pF. The split script gives 198.5 uV at tt,
with 80 uA more supply current. The loop bench gave 35.3 degrees differential at slow_cold
(integrator 1, code 7). With 12 pF and 5.4 pF the split script gives 201.3 uV and the loop
bench 37.2 degrees at slow_cold but 71.0 at fast_cold, so the loss at slow_cold is not a
matter of the unity-gain frequency. The operating point of OTA1 was the same as in
attempt 3 (cascode VDS 0.107 V at slow_cold, in both). The attempt was dropped and the
netlists went back to attempt 3.

3.6 What is left
----------------

The row is not met at tt. The remaining levers, with the noise each could give back at tt
(estimated from the split of attempt 3, 214.1 uV or 45800 uV^2), are these:

========================================  ==========  ==============================================
Lever                                     uV^2 back   Cost or hazard
========================================  ==========  ==============================================
OTA1 and OTA3 at 1.5 times the current    about 6400  OTA1 margin at slow_cold (section 3.5)
OTA1 loads on a fixed bias                about 2000  the all-VSS state no longer starts (below)
OTA2 to OTA5 loads longer                 about 1700  the CMFB2 diode is shared by four OTAs
Predistortion redone                      about 900   resistor noise back to 136 uV
========================================  ==========  ==============================================

Fixed-bias loads carry most of the first-stage current whatever the common mode. In the
state with every node at VSS the input pairs are off, and the 0.5 uA start-up sinks can no
longer pull the second-stage gates below the fixed loads, so the outputs stay at VSS. Such
loads need start-up sinks as strong as the loads, or their gate tied to ``cmc`` until the
outputs have risen.

Together these levers would give about 190 uV at tt by the split, so the analysis does not
show 200 uV to be out of reach within 1.6 mA. It does show that 180 uV is not reachable with
the resistors as they are: they take 136 to 140 uV, which leaves 114 to 118 uV for every
transistor, less than their thermal noise today. The resistor noise falls only with larger
integrating capacitors and smaller resistors, as in the architecture's lever table.

3.7 Attempts not taken into the filter
--------------------------------------

The drawn OTAs and CMFBs are still those of the first cut, so the noise row reads 265.1 uV at
tt. Attempt 3 raised the trim bench's ripple at tt from 1.197 to 2.272 dB before the
predistortion was redone. With its cells, the in-place bench at the five corners and the
design file (``make predistort``) give OTA1 an in-place wt of 22 to 39 MHz against about 52 MHz
at tt before, because of the 6 pF Miller capacitor, and the best predistortion the design file
finds predicts 1.525 dB of ripple at fast_cold and 1.449 dB at slow_hot. That misses the
passband row, so attempt 3 was not adopted. A quieter OTA1 must keep its in-place wt, which
means a larger second-stage transconductance with the larger compensation capacitor, within
the current left of the 1.6 mA budget.

4 Drawn core
============

Integrator 1 is drawn by ``layout/integ1.py`` (``make layout``), which reads the five netlists
of the cell at run time and writes ``build/layout/integ1.gds``. Transistors are drawn by the
script itself. Resistors and MIM plates come from Magic's device generators, run headless
from a Tcl file that the script writes. Every device sits in a row of its own kind, every
terminal drops on metal 2 into a channel of metal 3 tracks below its row, and nets that leave
a row, and every port, run on metal 4 trunks at the left edge, where the port labels sit in
the schematic's order.

.. image:: layout_integ1.png
   :width: 60%

4.1 Tuning module from large plates
-----------------------------------

The first module held 109 plates of 0.25 pF, 872 in integrator 1, too many for Magic's
extraction to stay inside the time of CI. It is now built from plates of 1.75 pF (29.43 um
square): eight for the fixed part with one 1.00 pF plate (22.21 um square), and one, two and
four for the bits. The kit's MIM model gives C = 2.0 fF/um^2 (W + 0.15)(L + 0.15) with no
perimeter term, so each side was sized with the 0.15 um growth. C(code) lies 0.003% below
20 pF (60 + 7 code)/80 at every code at tt. A module has 16 plates and integrator 1 has 128,
with 6 more in OTA1 and CMFB1. The switches were left as they were. The whole filter on
the schematic gives 1.1975 dB of ripple and a 244.36 kHz edge at code 3 (``signoff sim`` of
the trim bench, tt), against 1.197 dB and 244.4 kHz with the small plates.

4.2 Summing resistors on one strip width
----------------------------------------

Rin and R15 were 2.85 um strips, the other summing resistors 5.73 um. All are now 5.73 um
(``res_high_po_5p73``, the name that Magic's extraction gives a drawn strip), so every ratio
tracks the same width bias and heads. Rin and R15 keep 35.58 kOhm at L = 625.89 um. They
are drawn as two strips of 312.31 um in series, one head's worth of body (1.04 um) shorter
than the schematic, because each strip brings its own head; netgen merges the series pair
within 0.2% of the schematic length. The trim bench gives 1.1978 dB and 244.37 kHz at code 3
(schematic, tt).

4.3 Placement
-------------

The matching rules are met as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawing
   * - OTA1 input pair
     - two rows of five-finger islands, ABBA over BAAB, a dummy island at each row end
   * - OTA1 loads, cascodes, output stage
     - pairs placed mirror-wise about the axis of the rows
   * - Summing resistors
     - 5.73 um strips, each P/N pair side by side (P N N P for the split pairs), a dummy at each end
   * - Series resistors
     - P and N alternating, a dummy at each end
   * - Capacitor modules
     - one column per module in the order P1 N1 N2 P2 P3 N3 N4 P4
   * - Switches
     - every module switch and both reset switches in one deep n-well above the array, on
       the side of the top plates, each isolated p-well split off by n-well
   * - CMFB1
     - averaging resistors and error pair mirrored about the axis

The top plates of a module are joined on metal 4 left of its column in a stepped pattern
(fixed part nearest the plates, bit 2 outermost), so that no top-plate or summing-side wire
crosses a bottom plate. The bottom plates are joined by the generator's own metal 4 strip on
the right. Device sizes come from the netlists: a change of W, L or nf in any of the five
files reaches the layout at the next ``make layout``. A device added or renamed must also be
put in a row of ``build_rows``, and the script stops with its name if it is not.

4.4 DRC failures met
--------------------

The first drawing had four kinds of errors, all fixed in the script.

.. list-table::
   :header-rows: 1

   * - Rule
     - Cause
     - Fix
   * - capm.2b, capm.2b_a
     - bottom plates 1.0 um apart in a column
     - 1.6 um between plates
   * - capm.11
     - the via stacks of the OTA's and CMFB's plates, and the next plate in a row, within
       1.34 um of a MIM plate
     - via stacks 1.8 um off the plate, 2.0 um between plates in a row
   * - x.1b, via.1a
     - pad centres of generated resistors on a 2.5 nm grid, so that vias came out off grid
       and 5 nm narrow
     - every box and via centre snapped to 5 nm
   * - m3.6, m4.4a
     - single via3 pads and trunks with one track under 0.24 um^2
     - 0.5 um via3 pads, trunks at least 1.2 um long

4.5 Sign-off of the core
------------------------

``signoff run signoff/core.toml --only drc,lvs,pex`` passes: zero DRC errors in KLayout and
Magic, and LVS matches 390 devices and 27 ports. The times on this machine are given below,
with two other sign-off runs sharing the 8 cores.

.. list-table::
   :header-rows: 1

   * - Check
     - Time
   * - DRC, KLayout and Magic
     - 84 s
   * - LVS, Magic extraction and netgen
     - 26 s
   * - PEX, capacitance only
     - 24 s
   * - the three, wall clock
     - 1 min 25 s (2 min 22 s of CPU)

4.6 Top-plate coupling in the extraction
----------------------------------------

The extracted netlist carries a coupling between each module's top-plate net and its bottom
plate of about 4.5% of the plates on that net (335 fF on bit 2 with four plates, 658 fF on
a fixed part of 15 pF). It grows with plate area, and appears to be Magic's metal 4 to metal
3 area term under the generator's metal 4, which covers the whole top plate. It adds to the
integrating capacitance of integrator 1 alone, far beyond the 0.1% that the plan leaves for
parasitics, and it must be carried into the schematic modules of integrators 2 to 5 (or
removed from the drawing) before the extracted core is put back into the filter. Whether the
coupling is physical was not established here.

A lone 29.43 um plate extracted in Magic from its own cell shows 76 fF of this coupling with
the generator's default contact cover and 18 fF with ``ccov 20``, but the GDS that the
generator writes with ``ccov 20`` keeps its full via3 array, and the core extracted from it
kept 657 fF on a fixed part. The setting was therefore left at its default.

4.7 Planted fault and loop margin
---------------------------------

The layout fault ``array_line_via`` leaves out the via3 that lands each capacitor-array line
on its channel track. ``signoff run signoff/core.toml --only faults`` catches it in LVS (the
plates of every module float). The row core_stability was not measured: the core bench on the
extracted core at tt stopped at code 0, where ngspice fell back to a transient operating
point and failed with a time step too small (``signoff sim signoff/core.toml core --corner tt``).

4.8 Operating point of the filter with the extracted core
---------------------------------------------------------

With the extracted core in place, Newton did not converge from the settled state given as
``.nodeset`` (12 digits), dynamic and true gmin stepping and source stepping failed, and the
transient operating point of ngspice (10 us by default) did not finish within the 10 minutes of
the core bench (tt, slow_cold and fast_cold). A 400 us wake-up showed that the settled state is
settled: the differential output falls from 1 mV at 20 us to 0.2 nV at 200 us. Solver options
were tried on a copy of the loop deck at tt, code 0 (``op`` only). ``gmin=1e-10``, and
``itl1=1000 itl2=1000`` with true gmin stepping, converged to a state with 12 mV of
differential offset at the outputs, which the state check rejects. ``rshunt=1e12`` gave
outputs of 0.777 and 1.023 V. ``reltol`` of 1e-6 and 1e-7 with tighter ``abstol`` and
``vntol``, ``pivrel`` of 0.1 to 0.9, ``noopiter`` and a run without ``ngbehavior=hsa`` left
Newton failing as before. A first trial with every parasitic capacitor taken out of the
extracted netlist converged. Repeated on the core bench's loop deck at tt, code 0, the same
deck without the capacitors failed Newton and every stepping method as well, and KLU in place
of Sparse failed too, so the capacitors were not the cause.

Cause: integrators 2 to 5 hold no resistor across their capacitors. At DC the input of each
must sit at its OTA's offset, so every state is set by the next integrator's offset through a
chain of OTA gains of about 3500, and the DC equations of the filter are ill-conditioned. The
order in which the sparse solver eliminates the extracted nets decides whether Newton meets
its tolerances.

Fix: every deck that needs an operating point of the whole filter gives the top cell a DC
servo (``bench/spice.py``). From each output of integrators 2 to 5 to the summing node that its
capacitor feeds, where the reset switch sits, it puts 1 TH in series with a DC source. The source
holds the difference of the two nodes in the state that a wake-up settles to. At that state the
servo carries no current, so the operating point is the circuit's own, and ``check_state``
compares it with the settled state node by node as before (2 mV). At 1 kHz the servo is
6e15 Ohm beside 8 MOhm for 20 pF, so the AC, noise and loop runs do not see it. On the loop
deck above, Newton then converged at its first attempt in 3.3 s, within 5 uV of the settled
state on all 494 nodes. The pseudo-transient operating point (``optran``) is no longer used
anywhere. The core bench took 4 minutes at tt with the servo (``signoff sim signoff/core.toml core
--corner tt``), and the whole-filter configuration simulates the extracted core again: the
trim bench ran at tt in 6 minutes.

Failure: with the servo in place, the trim bench still failed at four of the five corners
(exit -9, cut at its time limit) while ten runs shared eight cores, and the core bench at two.
Cause: reading a settled state took 40 s, since the raw-file library reads each of its
5000 traces separately, and each bench reads several. Fix: ``measure.read_last_point`` reads
the last point of such a file as one block, with checks on its header and size (unit tests
against the full reader), in 0.2 s; the trim bench then took 2.3 minutes at tt.

4.9 Loop margin of OTA1 on the extracted core
---------------------------------------------

With the pseudo-transient operating point, the core bench gave 53.9 degrees at tt on the
extracted core against 72.2 degrees on the schematic of integrator 1 (``signoff sim
signoff/core.toml core``, tt, with and without ``--schematic``), so core_stability was missed.
Copies of the extracted netlist were run through ``bench/loop.py --core`` at tt.

.. list-table::
   :header-rows: 1

   * - Extracted netlist
     - Least margin, codes 0 and 7 (deg)
   * - as extracted
     - 54.7
   * - every parasitic capacitor removed
     - 72.5
   * - capacitors on OTA1's inner nets removed
     - 61.0
   * - nulling resistor 1.5 times longer
     - 54.1
   * - nulling resistor 2 times longer
     - 43.2
   * - output stage 1.3 times wider
     - 56.7
   * - Miller capacitors 1.2 times, output stage 1.3 times
     - 64.2
   * - Miller capacitors 1.3 times
     - 65.4

The devices are as in the schematic, and the loss comes from the parasitic capacitance: about
7 degrees from OTA1's inner nets (119 fF between gp and gn, 117 fF between the cascode nodes,
146 fF from the tail to one of them) and the rest from the 1.04 pF that the bottom plates and
the wiring put on each output. At fast_cold the extracted core gave 49.6 degrees as drawn and
58.8 degrees with the larger Miller capacitors and output stage (header of that corner, same
bench).

Three attempts are recorded: a longer nulling resistor, which gave nothing or lost margin, a
1.3 times wider output stage, which gained 2 degrees for 90 uA, and Miller capacitors of
4.0 pF. The last gave 61.0 degrees at fast_cold on the extracted core (``signoff sim
signoff/core.toml core --corner fast_cold``), but OTA1's in-place wt fell from 48.6 to
37.9 MHz at tt, and with the extracted core in the filter the predistortion then needed series
resistors of 559 instead of 372 Ohm in integrator 1. The phase advance of a series resistor scales with
the selected capacitance, and the trim bench gave 2.15 dB of ripple at slow_hot (code 0) and
3.06 dB at fast_cold (code 7), against 1.5 dB. The Miller capacitors were put back to 3.1 pF
and core_stability stays pending. A fix that does not slow OTA1 lies in the drawing: the gp and
gn lines and the cascode nodes of OTA1 routed apart, which was worth about 7 degrees above.

The figures above were taken with the pseudo-transient operating point. With the DC servo of
section 4.8 the core bench gave 53.9 degrees at tt, 56.2 at slow_cold, 48.8 at fast_cold and,
in a run on a free core, 58.7 at slow_hot (``signoff sim signoff/core.toml core``; slow_hot and
fast_hot did not finish within the bench's 10 minutes while nine runs shared eight cores, so the
cut is now 20 minutes). Copies of the extracted netlist at tt, through ``bench/loop.py --core``,
split the loss further:

.. list-table::
   :header-rows: 1

   * - Parasitic capacitors taken out
     - Least margin at tt (deg)
   * - none
     - 53.9
   * - on the cascode nodes xp and xn
     - 59.5
   * - on the tail and the bias nets nb, ncas and ns
     - 57.0
   * - on the first-stage outputs gp and gn
     - 55.3

Attempt 4, the drawing. The layout script laid every channel's met3 tracks, and the met4
trunks, in the alphabetical order of their nets, so OTA1's nets sat side by side at the least
pitch. The script now interleaves OTA1's inner nets, its outputs and the summing nodes with
quiet nets and leaves an empty track where two of them would still meet. Extraction gave 15
instead of 119 fF between gp and gn, 8 instead of 111 fF between the outputs, 81 instead of
275 fF between the summing nodes and 70 instead of 147 fF from the tail to xn. The 118 fF
between xp and xn did not change, so it lies inside the device rows and not in the channels.
The margin rose by 1.7 degrees, to 55.6 at tt and 50.5 at fast_cold (``bench/loop.py --core`` on
the new extraction, in copies of the core bench's decks).

Attempt 5, Miller capacitors of 3.5 pF (two plates of 29.75 um a side) with the drawing of
attempt 4. A copy at fast_cold gave 56.3 degrees. In place OTA1's wt falls from 48.1 to
42.9 MHz at tt (inplace bench, every corner, ``make predistort``), about half the loss of the
4.0 pF of attempt 3, and the predistortion gives integrator 1 series resistors of 462 Ohm. With
the predistortion redone on the extracted core, the core bench gave 56.9 degrees at fast_cold
(``signoff sim signoff/core.toml core --corner fast_cold``). With the predistortion of section
4.11 the sign-off run gave 62.2 degrees at tt, 63.5 at slow_cold, 67.1 at slow_hot, 57.1 at
fast_cold and 56.7 at fast_hot, and core_stability is met (``.ci/run`` of 3d06f68 on a clean
clone), where the core configuration's spec check took 145 s for the five corners.

4.10 Module parasitics
----------------------

The top-to-bottom coupling of section 4.6 is 4.5% of each plate, and the extraction gives each
plate about 0.5% of its capacitance from the top plate to ground and 0.75% from the bottom plate
to ground. With the extracted core back in the filter (section 4.8) these were given to the
modules of integrators 2 to 5 as plain capacitors beside each plate (``tune_cap_est``), the
summing-node wire loads of integrator 1 were dropped, and the design file took the module
capacitance 4.5% higher.

Failure: with the predistortion redone on that basis, the trim bench on the extracted core gave
1.38 dB of ripple at tt (code 3), 1.53 dB at slow_cold (code 1) and 2.23 dB at slow_hot (code 0),
against 1.08, 1.08 and 1.32 dB in the design file; fast_cold (code 7) and fast_hot (code 6) came
out as the design file said (``signoff sim signoff/dhoflf.toml trim``, every corner). Taking the
parasitic capacitors of the summing nodes out of a copy changed tt by 0.01 dB. Cause: the
capacitance that integrator 1 presents between summing node and output is not the plates plus
4.5% of the selected ones. ``design/module_parasitics.py`` measures it at 100 kHz with the OTA
off, extracted and schematic, at every code (tt):

.. list-table::
   :header-rows: 1

   * - Code
     - Schematic, per module (pF)
     - Extracted, per module (pF)
     - Extra (%)
   * - 0
     - 15.00
     - 16.05
     - 6.98
   * - 3
     - 20.25
     - 21.43
     - 5.83
   * - 7
     - 27.25
     - 28.48
     - 4.52

About 1.1 pF a module is there at every code: the top-plate line of a module runs over all of
its plates, and the idle plates, parked on the bottom line, keep it. The estimate was right only
at code 7. Integrator 1's gain then stood 2.4% low at code 0 and 1.3% low at code 3 against the
other four, and the design file's sensitivity, -6.6% of the high-pair Q per 1% of integrator 1's
gain, turns that into the ripple seen. Fix: the script fits the extra capacitance as 1.106 pF
fixed plus 0.009, 0.061 and 0.115 pF for bits 0 to 2 (residuals within 0.06 pF), the generator
gives ``tune_cap_est`` exactly these couplings, and the design file takes 1.18 pF a module at its
nominal 20 pF. Every integrator then has the same capacitance per code.

4.11 Predistortion on the extracted core
----------------------------------------

With the module parasitics of section 4.10, the design file's own search put the predistortion
0.3 of the way from the corner mean of 1/A to slow_hot. The trim bench on the extracted core
then gave 1.18 dB at tt, 1.26 at slow_cold, 1.16 at slow_hot, 1.38 at fast_cold and 1.12 at
fast_hot, and ten mismatch samples at fast_cold went up to 1.529 dB (sample 7), against
1.5 dB (``signoff sim signoff/dhoflf.toml trim``, every corner, and ``--corner fast_cold
--samples 10``). The design file predicted 1.30 dB at fast_cold and 1.32 dB at slow_hot, so its
model is close at fast_cold but 0.16 dB pessimistic at slow_hot, where the search aims.

The blend is therefore set in the design file (``BLEND``; ``--search`` gives the model's
choice). Ten samples at fast_cold and at slow_hot, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Blend
     - fast_cold nominal / worst sample (dB)
     - slow_hot nominal / worst sample (dB)
   * - 0.3 (the model's choice)
     - 1.377 / 1.529
     - 1.156 / not run
   * - 0.1
     - 1.341 / 1.500
     - 1.135 / 1.366
   * - -0.2 (taken)
     - 1.263 / 1.374
     - 1.079 / 1.274

At -0.2 the design file predicts 1.55 dB at slow_hot and a high-pair Q 7% above 5.556 there,
which the transistors do not show. The Verilog-A model takes the same in-place figures, so its
Q row is judged against the same optimism at slow_hot (section 6).

In that collection the project's row inplace_fit was missed at slow_hot (2.06% against 2%,
OTA5's two-pole fit); with the resistors of this section the inplace bench gives 1.77% there
(``signoff sim signoff/dhoflf.toml inplace --corner slow_hot``, and 1.765% in the sign-off run
of 3d06f68), so the row holds.

``design/inplace_figures.csv`` was collected (``make predistort``) with the 3.5 pF Miller
capacitors of section 4.9 and the extracted core, before the module parasitics of section 4.10
and this blend changed the resistors; it was not collected again. The inplace bench of the
sign-off run gives the figures of the circuit as drawn now.

5 In-place OTA figures and margins
==================================

5.1 In-place OTA bench
----------------------

The command bench ``inplace`` (``bench/inplace.py``) places every integrator cell with the
bias block, the wire loads of ``netlist/wire_loads.sp`` and copies of every resistor that the
filter hangs on its summing node and its output (the kit's res_high_po, with the widths and
lengths read from ``netlist/dhoflf.sp`` and ``netlist/integ1.sp``). Resistor ends that sit on
another state or summing node in the filter end on a quiet node at VCM, because those nodes
are driven by OTAs of low output impedance. Integrator 5 also carries the 5 pF ADC load.
Integrators 2 to 5 have no DC path across the capacitor, so an inductor of 1 TH closes their
DC loop, and the operating point comes from a 100 us wake-up with 1 MOhm in its place,
given as ``.nodeset``. The direct operating point failed at fast_cold without it.

Each OTA's transfer A = v(out)/v(sum) is fitted with A0/((1 + s/p1)(1 + s/p2)) from 1 Hz to
500 kHz, where the filter uses it. The fit is linear in 1/A and must hold within 2%. A fit to
1 or 5 MHz missed by up to 5.8% at the slow corners, because the capacitor feeds the summing
node forward to the output there. wt is A0 p1. The figures below, at code 3, come from
``signoff sim signoff/dhoflf.toml inplace`` at each corner (schematic), with the resistors of
section 5.3 and the OTA2 loads of section 5.7. ``design/collect_inplace.py`` runs the bench at
the five corners and generates ``design/inplace_figures.csv`` from its output (``make
predistort``).

.. list-table:: In-place OTA figures, wt (MHz) / A0 (dB) / p2 (MHz)
   :header-rows: 1

   * - Corner
     - OTA1
     - OTA2
     - OTA3
     - OTA4
     - OTA5
   * - tt
     - 51.7 / 71.6 / 3.92
     - 36.2 / 70.6 / 6.38
     - 27.9 / 69.5 / 4.80
     - 31.8 / 70.6 / 2.77
     - 10.6 / 71.8 / 2.51
   * - slow_cold
     - 51.2 / 73.8 / 4.13
     - 37.3 / 72.2 / 6.76
     - 28.5 / 71.4 / 5.08
     - 32.4 / 72.4 / 2.90
     - 10.8 / 74.0 / 3.27
   * - slow_hot
     - 39.9 / 70.6 / 3.20
     - 27.9 / 69.3 / 5.21
     - 21.5 / 68.4 / 3.92
     - 24.4 / 69.4 / 2.25
     - 8.1 / 70.6 / 2.13
   * - fast_cold
     - 67.9 / 72.3 / 5.02
     - 48.2 / 71.6 / 8.18
     - 37.0 / 70.4 / 6.15
     - 42.4 / 71.4 / 3.58
     - 14.2 / 72.8 / 3.16
   * - fast_hot
     - 52.2 / 68.4 / 3.96
     - 35.5 / 67.4 / 6.45
     - 27.5 / 66.2 / 4.87
     - 31.6 / 67.3 / 2.84
     - 10.6 / 68.5 / 2.24

The row ``ota_gain_in_place`` holds the lesser A0 of OTA1 and OTA2 at 66 dB or more. With the
resistors of the first cut it was met at every corner, with 0.03 dB to spare at fast_hot (OTA2,
66.03 dB). With the resistors of section 5.3 OTA2 gave 65.93 dB at fast_hot, because the
smaller R12 (4.596 against 4.658 kOhm) and R3 load its output more. The longer first-stage
loads of section 5.7 give OTA2 67.35 dB there, and the row is met at every corner, with OTA2
still the lesser of the two.

A second pass of ``design/collect_inplace.py`` with the resistors of section 5.3 moved every
figure by less than 0.3% and the series resistors by 0.02 um at most, and left every input
resistor unchanged, so one pass of ``make predistort`` is enough.

5.2 Source of the extra lag
---------------------------

The open-loop block bench (``bench/block/ota_open.sp``, tt) gives unity-gain frequencies of
59.6, 43.4, 30.3, 29.2 and 9.8 MHz. Its integrating capacitor ends on a copy of the summing
node that is held near ground by the summing resistors (1.7 kOhm for OTA1) and 3 pF, so the
output is unloaded above about 1 MHz, and the crossing is not the gm1/Cc that acts in the
band. In place, the capacitor ends on the OTA's own input through 20 to 400 Ohm, and two
effects appear.

- In the band the OTA acts as gm1/Cc, 51.7 MHz for OTA1 and 36.3 MHz for OTA2, 13 to 16% below
  the open-loop crossings.
- The integrating capacitor loads the output stage, which puts the second pole at gm2/C,
  3.9 MHz for OTA1 and 6.4 MHz for OTA2. Its s^2 term in 1/A enters the integrator multiplied by
  Gsum/(w C), which is 4.62 for integrator 1 and 1 for integrator 2.

The table below gives the lag at 250 kHz of each integrator without a series resistor, from
the integrator equation H = -G/(Yc + (Gsum + Yc + s Cp)/A) with the figures of section 5.1 at
tt (design file equations). The A0 lead is included in every column.

.. list-table:: Lag of integrators 1 and 2 at 250 kHz, tt, in mrad
   :header-rows: 1

   * - Integrator
     - Open-loop figures
     - In-place wt
     - Adding p2
     - Adding 1.5 pF at the summing node
   * - 1
     - 2.94
     - 3.55
     - 4.96
     - 5.05
   * - 2
     - 5.39
     - 6.51
     - 6.79
     - 7.05

For integrator 1 the lag in place is 1.7 times the open-loop figure, and half of the excess
comes from the output pole through the large summing conductance. For integrator 2 it is 1.3
times, mostly from wt. The summing-node capacitance adds 0.1 to 0.3 mrad. The switch
resistance of the tuning modules gives a lead of 0.03 mrad at code 3 (``tune_cap_tb``, tt), and
the CMFB's averaging resistors are part of the fitted output load and were not separated.

The trial values of the first cut are explained by these figures. The series resistors of
the first cut leave integrator 1 with 2.6 mrad of lag and give integrator 2 a lead of 4.2 mrad
(three times 1/(wt C)), so integrator 2 was cancelling the high-Q error of integrator 1. The
design file's model of the filter with the in-place figures gives 1.171 dB at tt and 1.533 dB
at slow_hot for the first cut, against 1.197 and 1.457 dB from the trim bench.

5.3 Predistortion from the in-place figures
-------------------------------------------

``design/flf.py`` reads ``design/inplace_figures.csv`` and, for every integrator, finds the
conductance scale and the series resistance that make the integrator ideal at 250 kHz for a
given 1/A. 1/A is taken between the mean over the five corners and the worst corner of that
mean, and the blend with the least worst-corner ripple in the model (0.3 towards slow_hot) is
drawn. The trial factors are gone: integrator 2's series resistor and integrator 3's input
conductance follow from the figures like the others. ``make predistort`` reruns the in-place
bench at the five corners and prints the values to draw, and ``design/flf.py --apply`` writes
the resistor lengths into the netlists.

The values drawn, per side, are given below (resistors to four digits from 20 pF modules).

.. list-table:: Drawn predistortion
   :header-rows: 1

   * - Integrator
     - Conductance scale
     - Series resistor per module (Ohm)
     - Input resistors
   * - 1
     - 1.0251
     - 186 (two 372 Ohm)
     - Rin 35.11k, R11 8.286k, R12 4.596k, R13 7.966k, R14 13.37k, R15 35.11k
   * - 2
     - 1.0076
     - 250
     - R2 15.80k
   * - 3
     - 1.0097
     - 331
     - R3 15.76k
   * - 4
     - 1.0082
     - 302.5
     - R4 15.79k
   * - 5
     - 1.0118
     - 931
     - R5 56.63k

The trim bench then gives the figures below (schematic, ``signoff sim signoff/dhoflf.toml
trim --corner CORNER --samples 0``), against 1.197 dB at tt and 1.457 dB at slow_hot before.

.. list-table:: Nominal passband with the in-place predistortion
   :header-rows: 1

   * - Corner
     - Code
     - Ripple (dB)
     - Band edge (kHz)
     - Model ripple (dB)
   * - tt
     - 3
     - 1.101
     - 246.6
     - 1.069
   * - slow_cold
     - 1
     - 1.120
     - 238.1
     - 1.064
   * - slow_hot
     - 0
     - 1.206
     - 250.3
     - 1.263
   * - fast_cold
     - 7
     - 1.256
     - 250.7
     - 1.243
   * - fast_hot
     - 6
     - 1.101
     - 253.5
     - 1.081

Every band edge lies within 230 to 270 kHz, and every corner meets the 1.5 dB row. The 1.2 dB
target is missed at fast_cold by 0.056 dB and at slow_hot by 0.006 dB. The cause is the spread
of the in-place wt over the corners (OTA1 39.9 to 68.0 MHz, OTA2 28.0 to 48.0 MHz), which one
set of resistors cannot follow: in the model the high Q moves from -5.2% at fast_cold to +3.2%
at slow_hot. A blend nearer the mean lowers fast_cold and raises slow_hot by about the same
amount, so the resistors alone leave about 1.24 dB at the worst corner. The target needs a
smaller wt spread or a higher in-band wt in OTA1 and OTA2.

5.4 Mismatch at the worst corner
--------------------------------

fast_cold has the largest nominal ripple after the predistortion of section 5.3, so the row
``passband_mismatch_worst_corner`` (trim.ripple_db at most 1.5 dB, ten fixed-seed samples)
runs there. ``signoff validate`` accepts ``samples`` together with ``corners``. One run of
``signoff sim signoff/dhoflf.toml trim --corner fast_cold --samples 10`` (schematic) gave
ripple from 1.191 to 1.324 dB (sigma 0.041 dB, worst sample 5) and band edges from 249.3 to
251.9 kHz, so the worst sample adds 0.07 dB to the nominal 1.256 dB and leaves 0.18 dB of
the row.

slow_hot had given 1.279 to 1.646 dB over ten samples with the first cut. The same run at
slow_hot (``--samples 10``) now gives 1.074 to 1.396 dB (sigma 0.103 dB) and band edges from
249.7 to 250.5 kHz. Its spread is two and a half times that of fast_cold, so its worst sample
is the highest of both corners although its nominal ripple is lower, and the row holds both
corners.

5.5 Crossings
-------------

Each block bench in ``bench/block/`` ran once, outside CI, at five crossings of the ranges
that the five corners do not hold, from a scratch configuration under ``build/`` that holds
these corners and the block decks as they are (``signoff sim CONFIG BENCH --corner
CROSSING``, schematic). The in-place bench ran at the same crossings with the resistors of
section 5.3. The crossings are listed below.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_hv_hot
     - ss
     - 1.98
     - 85
     - high R and C
   * - ff_lv_cold
     - ff
     - 1.62
     - -40
     - low R and C
   * - ff_lv_hot
     - ff
     - 1.62
     - 85
     - low R and C
   * - ss_lowrc
     - ss
     - 1.62
     - 85
     - low R and C
   * - ff_highrc
     - ff
     - 1.98
     - -40
     - high R and C

The figures are given below. Where a bench prints one figure per OTA, the range over OTA1 to
OTA5 is given. The loop margins are those of ``ota_loop`` (code 1), the power-down current is
that of one OTA with its CMFB, and the bias figures are OTA1's output current and the time
from EN to ``rdy``.

.. list-table:: Block figures at the crossings
   :header-rows: 1

   * - Figure
     - ss_hv_hot
     - ff_lv_cold
     - ff_lv_hot
     - ss_lowrc
     - ff_highrc
   * - A0, ota_open (dB)
     - 68.0 to 70.7
     - 70.1 to 72.6
     - 66.2 to 68.7
     - 67.0 to 69.6
     - 71.7 to 74.5
   * - A0 of OTA2 in place (dB)
     - 69.06
     - 68.47
     - 65.07
     - 65.80
     - 72.40
   * - wt of OTA1 / OTA2 in place (MHz)
     - 42.1 / 29.6
     - 63.8 / 44.9
     - 49.4 / 33.5
     - 48.9 / 33.2
     - 55.0 / 39.9
   * - Open-loop margin, ota_open (deg)
     - 75.3 to 91.5
     - 57.5 to 76.1
     - 56.3 to 77.2
     - 56.7 to 77.1
     - 59.1 to 84.8
   * - Differential loop margin (deg)
     - 81.3 to 95.8
     - 62.7 to 79.0
     - 62.0 to 80.4
     - 62.5 to 80.4
     - 65.5 to 89.6
   * - Common-mode loop margin (deg)
     - 64.1 to 85.3
     - 55.7 to 76.6
     - 57.5 to 73.2
     - 56.6 to 72.5
     - 64.3 to 89.6
   * - Start-up CM error (mV)
     - -0.30 to 0.25
     - 0.40 to 0.58
     - -1.53 to -0.43
     - -0.02 to 0.59
     - -0.10 to 0.18
   * - Input-pair tail VDS (V)
     - 0.35 to 0.36
     - 0.16 to 0.17
     - 0.23 to 0.24
     - 0.20 to 0.22
     - 0.31
   * - OTA power-down (nA)
     - 0.23 to 0.50
     - 0.020
     - 0.39 to 0.92
     - 0.21 to 0.48
     - 0.026
   * - Bias output (uA), ready (us)
     - 4.98, 1.73
     - 5.02, 1.31
     - 5.02, 1.33
     - 4.95, 1.28
     - 5.04, 1.75
   * - Reset switch off leakage at 1.24 V (pA)
     - 0.47
     - -0.81
     - -2.36
     - 0.65
     - -0.99
   * - Tuning capacitor error, code 3 (%)
     - +13.4
     - -12.5
     - -12.5
     - -12.5
     - +13.4

Every block works at every crossing, and the stability (55 and 45 degrees), start-up (50 mV)
and power-down rows hold there with margin. The in-place gain of OTA2 misses the 66 dB of
``ota_gain_in_place`` at ff_lv_hot (65.07 dB) and ss_lowrc (65.80 dB), both at 85 C and
1.62 V, as it does by less at fast_hot (section 5.1). The open-loop bench reads 66.2 dB at
ff_lv_hot, because its loads are lighter. OTA2 has the least gain at 85 C and low supply,
with the loads of the first cut (section 5.7 gives the fix). The passband was not
run at the crossings.

5.6 Loop margins with the new series resistors
----------------------------------------------

The series resistor of integrator 1 grew from 79 to 186 Ohm a module, so the loop bench was
rerun (schematic, ``signoff sim signoff/dhoflf.toml loop``). It gives 68.3 degrees
differential and 60.0 common mode at tt, and 61.3 and 58.3 degrees at fast_cold (integrator 4
at code 7 and integrator 1 at code 0 are the least), against 55 and 45. The other corners and
the other whole-filter benches were not rerun with these resistors.

5.7 In-place gain of OTA2
-------------------------

With the resistors of section 5.3, OTA2 gave 65.93 dB in place at fast_hot, 65.07 dB at ff,
1.62 V and 85 C (``--at vdd=1.62`` on fast_hot) and 65.80 dB at ss_lowrc, against the 66 dB of
``ota_gain_in_place``. The operating point of OTA2 in the in-place deck at ff, 1.62 V and 85 C
gives the split below.

========================  =============  ================================================
Stage                     gm             Conductance at the stage output
========================  =============  ================================================
First (pair into gp)      350 uS         0.74 uS: load XM3 0.59, input cascode 0.12,
                                         start-up sink 0.03
Second (XM5 into outp)    1.32 mS        350 uS: XM5 and XM7 27, R12, R3 and the CMFB
                                         averaging resistors the rest
========================  =============  ================================================

The output is loaded by the filter's resistors, so longer output devices can give 0.4 dB at
most. The load of the first stage sets the gain. The attempts below were run with the in-place
bench at ff, 1.62 V and 85 C and the loop bench at fast_cold and slow_cold (schematic).

=======================================  ==========  ================================================
Change                                   A0 (dB)     Loop margin of integrator 2
=======================================  ==========  ================================================
None                                     65.07       DM 66.7 fast_cold, CM 63.8 fast_cold
XM5, XM6 W 100 to 400 (L 0.5)            66.85       DM 55.6 fast_cold
Same, nulling resistor L 8 or 15 um      not run     DM 55.1 or 47.8 fast_cold
XM5 W 300, XM7, XM8 and XMB5 at L 1      66.95       66.67 with W 300 alone, and the sinks carry
                                                     3% more, as the mirror is more exact at L 1
XM3, XM4 at L 1.5, W 73                  68.43       CM 45.8 fast_cold, 48.7 slow_cold
XM3, XM4 at L 1.2, W 53.4                66.77       CM 56.8 fast_cold
XM3, XM4 at L 1.15 with XM5 W 150        67.22       DM 62.7 slow_cold
XM3, XM4 at L 1.15, W 50                 66.41       CM 58.6 fast_cold, DM 71.6 slow_cold
=======================================  ==========  ================================================

A wider XM5 adds gate capacitance at gp, which with the 3 kOhm nulling resistor puts a pole
near the crossing of the differential loop. Longer loads add gate capacitance on ``cmc`` and
lower the pole of the CMFB2 diode in the common-mode loop. The least margins of the filter are
those of integrator 1 in common mode (58.15 degrees at fast_cold) and in differential mode at
slow_cold (67.8 degrees), so the last row is drawn: XM3 and XM4 at L 1.15 and W 50. Their width
gives 4.00 times the current of the CMFB2 diode at tt. The ratio spreads from 0.983 (ff, -40 C)
to 1.016 (ss, 85 C), from a lone load and diode at 5 uA in the diode (ngspice operating point
on the kit's corners). CMFB2 and the loads of OTA3 to OTA5 are unchanged.

``make predistort`` was rerun with the new loads and ``design/flf.py --apply`` wrote the
resistors of section 5.3 again. Only the series resistors of integrators 2, 3 and 5 and R2
moved (integrator 2 from 248 to 250 Ohm a module). The design file asked for 0.02 um changes in
Rin, R15 and the series resistors of integrator 1, which were left as drawn. The in-place wt of
OTA2 moved by less than 1% at every corner. The figures of the drawn state are given below
(schematic, ``signoff sim signoff/dhoflf.toml BENCH --corner CORNER --samples 0``). The block
benches ``ota_open`` and ``ota_swing``, both runs at ss_lowrc, and the runs of the wake-up,
start-up, supply and noise benches on the netlists before the change used scratch
configurations under ``build/``, as in section 5.5. The trim figures before the change are
those of section 5.3.

=====================================  ====================  ============  ============
Figure                                 Bench, corner         Before        After
=====================================  ====================  ============  ============
A0 of OTA2 in place                    inplace, fast_hot     65.93 dB      67.35 dB
A0 of OTA2 in place                    inplace, fast_hot     65.07 dB      66.41 dB
                                       at 1.62 V
A0 of OTA2 in place                    inplace, ss_lowrc     65.80 dB      67.02 dB
Differential margin (row)              loop, fast_cold       61.24 deg     61.17 deg
Common-mode margin (row)               loop, fast_cold       58.15 deg     58.25 deg
Differential margin (row)              loop, slow_cold       67.83 deg     67.81 deg
Common-mode margin (row)               loop, slow_cold       56.14 deg     56.35 deg
Ripple, band edge                      trim, tt              1.101 dB,     1.088 dB,
                                                             246.6 kHz     246.6 kHz
Ripple, band edge                      trim, fast_cold       1.256 dB,     1.245 dB,
                                                             250.7 kHz     248.2 kHz
Wake-up                                wakeup, tt            25.54 us      25.39 us
Active current                         supply, tt            1.3035 mA     1.3036 mA
Start-up CM error (row)                startup, all five     3.48 mV       5.91 mV
                                                             (slow_cold)   (fast_cold)
Output noise                           noise, tt             262.2 uV      262.0 uV
OTA2 noise at 1 kHz                    ota_open, tt          116.6 nV      113.2 nV
OTA2 open-loop margin                  ota_open, fast_cold   63.0 deg      63.0 deg
OTA2 output at 2 mV, differential      ota_swing, tt         0.834 V       0.835 V
OTA2 output at 2 mV, differential      ota_swing, slow_cold  0.856 V       0.860 V
=====================================  ====================  ============  ============

The swing of OTA2 is set by its class-A sinks (outputs low at 0.489 V at tt and 0.391 V at
slow_cold, unchanged), and it stays below the 0.86 V that ``ota_swing`` searches for, so the
bench's gain-drop figure for OTA2 comes from a failed search. The two swing rows above are read
from the DC sweep of the same deck with OTA2 alone (ngspice, outside sign-off).

The start-up error of integrator 2 rises with the spread of the load ratio, to 5.9 mV at
fast_cold against the 50 mV of the row. The differential row at fast_cold is set by
integrator 4 (code 7), which moved by 0.07 degrees with the new loads. The target of 66.5 dB at
ff, 1.62 V and 85 C is missed by 0.09 dB. More gain costs either the differential margin at
slow_cold (wider output devices) or the common-mode margin at fast_cold (longer loads). A
cascoded first-stage load would leave both gate nodes as they are, but it needs a bias branch
of its own.

5.8 Servo of the in-place bench and the fit row
-----------------------------------------------

The in-place bench closed the DC loops of integrators 2 to 5 with 1 MOhm in the wake-up and
with 1 TH in the AC deck, so the two decks had different operating points, and at slow_cold
the AC deck's point lay 3.3 mV from the settled state on the summing node of integrator 2.
Both decks now use 1 MOhm, and the operating point of the AC deck is checked against the
settled state. At tt the figures moved by less than 0.3% (OTA2 36.1 against 36.2 MHz, same A0),
because the servo only adds its load.

A two-pole fit that missed by more than 2% used to stop the bench, so the gain row was left
unmeasured. The worst fit error is now a row of its own, ``inplace_fit`` (at most 2%), and the
bench always prints its figures. With the extracted core and estimated module parasitics
(section 4.10), OTA5 missed by 2.06% at slow_hot, the error growing towards 500 kHz.

6 Model
=======

6.1 Equations and parameters
----------------------------

``model/dhoflf_model.va`` is the half circuit of the filter. Each integrator has a summing
node, solved from its resistor currents, a series resistor and capacitor to the state, and an
OTA with two poles, x = -A0 s / ((1 + s tau1)(1 + s tau2)) with tau1 = A0/(2 pi wt) and
tau2 = 1/(2 pi p2). It uses ``ddt`` only, so OpenVAF compiles it as it stands. The model bench
(``bench/model.py``) first trims the transistors as the trim bench does. It then takes, at the
same corner, the in-place OTA figures at code 3 (inplace bench, section 6.2), the value
of every resistor group from a DC run of the kit's devices with the netlists' lengths, and
the capacitance of one tuning module at every code from its admittance at 100 kHz. The model
is swept over the eight codes, and its ripple edge at the transistors' best code is compared
with theirs. The Q of the high pole pair comes from the eigenvalues of the same equations in
Python, which must match the compiled model's AC response within 0.1% up to 1 MHz.

6.2 First results
-----------------

The first cut ran at every corner (``signoff sim signoff/dhoflf.toml model``, schematic, OTA
figures at code 3). The edge error ran from 1.63% (slow_hot) to 3.21% (fast_cold), always
with the model below the transistors, and the Q at the best code from 5.265 (fast_cold,
code 7) to 5.707 (slow_hot, code 0). Taking the OTA figures at the best code instead moved
fast_cold to 3.12% and Q 5.276, but in the whole sign-off run (``.ci/run``, commit 792849b) it
gave 46.8% at slow_hot and a Q of 5.12 at slow_cold, where the best codes are 0 and 1, so the
model takes the inplace bench's own figures at code 3 again. Both rows stay pending at
fast_cold, and the edge row at fast_hot (3.07%). The planted fault chain_r3_slip aims at
model_q, and signoff does not count it while the unfaulted filter misses that row.

The Q falls steadily with the code at every corner (5.87 at code 0 to 5.28 at code 7 at
fast_cold), because the phase advance of each module's series resistor is omega Rs C and C grows with
the code while the OTA lag does not. The design file predistorts at the nominal code. A
series resistor that shrinks with the code, or one per switched plate, would remove this, and
the model shows it directly.

6.3 On the extracted core
-------------------------

With the extracted core in the filter and the blend of section 4.11, the model bench gave an
edge error of 1.43% (slow_cold) to 3.31% (fast_hot), missed at fast_cold (3.10%) and fast_hot,
always with the model below the transistors, and a Q from 5.344 (fast_cold) to 5.909
(slow_hot) (``.ci/run`` of 6ab0f8a on a clean clone).

Failure and cause: the bench measured each module's capacitance as the current into its top
with the bottom at AC ground. That current also charges what hangs from the top to ground:
the top plates' own 0.5% and, for a selected bit, the switch's isolated p-well, tied to the top,
against its deep n-well at vdd. In the filter this capacitance sits on the node between the
series resistor and the module and does not integrate, so the model's capacitance was about
2.6% too large and its edge too low. Fix: the top is driven and the current is read at the
bottom. The edge error is then 0.05% (slow_hot, fast_hot) to 0.68% (slow_cold), and
model_agreement holds at every corner (``signoff sim signoff/dhoflf.toml model``, every
corner, and the same figures in ``.ci/run`` of 3d06f68 on a clean clone).

The Q became 5.592 at tt, 5.573 at slow_cold, 5.942 at slow_hot, 5.371 at fast_cold and 5.592
at fast_hot, so model_q is still missed at slow_hot and fast_cold. The model's ripple at
slow_hot is 1.57 dB where the transistors give 1.08 dB: the two-pole fits of the in-place
figures at code 3 overstate the OTA lag at slow_hot and code 0, and the same figures lead the
design file to the same error (section 4.11). Between slow_hot and fast_cold the model's Q
spans 10.6% against the row's 6% window. Moving the blend of the predistortion moves both ends
together (section 4.11), and the OTA figures at the best code made fast_cold worse (section
6.2). The row stays pending with these figures; it needs a series resistance that follows the
code, or OTAs whose in-place wt spreads less over the corners.

6.4 Integrating branches from the cells
---------------------------------------

Failure: after section 6.3 the model still departed from the transistors away from code 3. At
slow_hot its ripple was 1.57 dB at code 0 and 1.35 dB at code 1, where the transistors give
1.08 and 1.04 dB, while both agreed within 0.07 dB at code 3. At every corner the model's ripple
fell faster with the code than that of the transistors (AC runs of the model bench at every
corner, ``.ci/run`` of 1e6a9f1).

The OTAs are not the cause. An AC run of the whole filter at slow_hot, codes 0 and 3, with
every state and summing node saved, gives OTA transfers that agree with the in-place two-pole
fits within 0.3% and 0.1 degrees from 100 to 500 kHz. Note that such a deck must run with the
``.spiceinit`` that the benches write (``set ngbehavior=hsa``). The same decks run without it
gave every OTA a gain about 16% low and looked at first like a fault of the in-place fixture.

Cause: the model gave every integrator the capacitance of one estimated module
(``tune_cap_est``) times the module count, and its series resistor at its DC value. The
transadmittance from output to summing node of each cell, with its OTA off, shows otherwise
(slow_hot, the branch decks of the model bench as it now stands, run on the corner header and
cells of ``.ci/run`` of 1e6a9f1; the model bench of ``signoff sim signoff/dhoflf.toml model
--corner slow_hot`` prints the same figures at code 0):

.. list-table::
   :header-rows: 1

   * - Integrator 1
     - Code 0
     - Code 3
     - Code 7
   * - Capacitance, drawn and extracted (pF)
     - 71.51
     - 95.60
     - 127.25
   * - Capacitance the model took (pF)
     - 71.76
     - 95.61
     - 127.49
   * - Series resistance, drawn and extracted (Ohm)
     - 65.7
     - 62.1
     - 57.0
   * - Series resistance the model took (Ohm)
     - 54.4
     - 54.4
     - 54.4

The node between the series resistors and the plates carries capacitance to ground (the top
plate lines, the drains and wells of the select switches), and a capacitance Cp there makes
the branch look like a series resistance Rs (1 + Cp/C), largest at code 0. Integrators 2 to 5
show the same by 1 to 2%, and their select switches add up to 2 Ohm at code 7. Together with
integrator 1's 0.35% less capacitance at code 0, this is phase advance and gain that the
transistors have and the model had not, most at the low codes.

Fix: the model bench measures the branch of every integrator cell at every code
(``integrating_branches``, the drawn core where signoff supplies it) and gives the model its
capacitance and series resistance. The OTA figures are taken at the transistors' best code,
since the output load moves p2 (OTA1's p2 is 3.67 MHz at code 0 against 2.78 MHz at code 3, at
slow_hot). The model's ripple at slow_hot is then 1.31 dB against the transistors' 1.08 dB, and
1.24 dB against 1.26 dB at fast_cold (``signoff sim signoff/dhoflf.toml model --corner
slow_hot``, and ``bench/model.py`` at fast_cold in a run folder of its own).

The Q of the high pair became 5.736 at slow_hot (code 0) and 5.287 at fast_cold (code 7), a
spread of 8.1% of 5.556 against the row's window of 6%, so model_q stays missed however the
predistortion is centred. The spread comes from the design, not from the model. At the
trimmed frequency an integrator's phase lag is about w0/wt and its phase advance w0 Rs C. For
integrator 1, Rs C is 4.70 ns at slow_hot and 4.16 ns at fast_cold (ratio 1.13), while OTA1's
in-place wt is 33.2 and 55.8 MHz (ratio 1.68). The advance of a series resistor ahead of the
whole module follows the trimmed RC product, and the lag follows the OTA. A module whose
advance grows at the low codes would follow the lag, because the slow corners trim to the low
codes. Parallel branches of time constants t_i give Rs = sum(C_i t_i)/C^2, so a part of the
advance placed ahead of the fixed plates alone grows at the low codes. On the model's
equations, with the parameters of the sign-off run of bf5e39e and each integrator's series
resistance at code 3 kept (``design/series_split.py``), a share of 0.2, 0.33 and 0.5 of the advance moved ahead of the fixed plates gives a Q of
5.314 to 5.679, 5.332 to 5.643 and 5.355 to 5.654 over the corners, against 5.287 to 5.736 now.
The spread falls to 5.4% at best, and what is left is the spread of wt with temperature at one
process corner (fast_cold at code 7 against fast_hot at code 6), which no passive advance can
follow. Holding 3% would then also need an OTA bias whose gm follows the resistors over
temperature. That needs a new module generator, the drawn core and its layout sign-off
redone, a new bias block and the predistortion redone, and was not done. The row is listed as out of reach with its three
recorded attempts (sections 6.2, 4.11 and this one), and its best figures are those above.

Two smaller failures came with this work. The row's attempts were first given to signoff as
the row's ``out_of_reach`` list of sentences, and the sign-off run of bf5e39e reported an error
for it, because that key takes files of attempt records. Fix: the key was removed, and the
attempts stand in this section and in the pending list. ``make model-sweeps`` kept only the
summary line of each corner, because every ``signoff sim`` run empties the bench's run folder,
so the per-code figures of all but the last corner were lost. Fix: the target copies each
corner's printed figures to ``build/sweeps`` before the next corner runs, and ``doc/tables.py
--sweeps`` reads them there.

6.5 Noise and distortion on the model
-------------------------------------

The model carries the thermal noise of every resistor, 2kT/R a half-circuit resistor because it
stands for one resistor a side, the input noise of every OTA (white and flicker), and a tanh
limit on each OTA's output and input pair, of unit slope at rest. ``bench/model_runs.py``
(``make model-noise``, ``make model-thd``) takes the parameters that the model bench fitted in
its run folder at the same corner, and the OTA noise from a device split of the transistor noise run at the best code, referred to each
OTA's input through the model's own transfer.

Failure: the model's THD at 1 Vpp and 50 kHz is -68.2 dBc at tt, against -82.0 dBc from the
transistor thd bench (``bench/model_runs.py`` at every corner, datasheet, section 6.4). In runs
at tt with the earlier parameters of section 6.3, the figure stayed at -68.2 dBc with the input
limit removed and fell to -124.8 dBc with the output limit removed. At 50 kHz the states x1 to x4 stay below 0.08 V and
x5 reaches 0.22 V against OTA5's swing of 0.65 V. A tanh has lost gain long before its limit,
while the class-A output stage keeps its gain until close to it. A limit fitted to each OTA's
static transfer in the in-place fixture, with the same swing and a sharper knee, would remove
this, and was not built, so the model's distortion figures are pessimistic and are recorded as
such.

Three traps were met. A DC sweep of the overdriven in-place fixture needed gmin stepping at
every point and minutes a point, so the overdrive is held in a transient for 100 us each way,
and the levels settle within 0.1 mV by 50 us. The noise run with its device split writes
22,146 vectors, and spicelib was stopped reading it for memory, so that run writes an ASCII raw
file, read by the script's own reader. In ngspice 45 the per-instance total of an OSDI device
(``onoise_total_n0``) is not the sum of its sources, and in one run it printed an unrelated
entry, so the script takes ``onoise_total`` and the per-source entries, whose squares add up to
it.

7 Noise and the high-Q pair on the transistors
==============================================

7.1 Q measured on the transistors
---------------------------------

Until this section the Q of the 5.556 pair was read only from the model's equations, whose
OTA figures are fits, so an out-of-reach claim rested on the model. ``measure/poles.py`` now
fits N(s)/D(s), with D of fifth order and N of second, to the complex response from 1 kHz to
375 kHz by Sanathanan-Koerner iteration in s normalised to 250 kHz, and returns the Q and
frequency of the pair with the largest Q. Its tests recover 5.556 within 0.2% on the analytic
response, read a pair set 5% high as high, find the pair of a response at half the edge at half
the frequency, absorb a pole at 20 MHz and a DC gain of 0.97 within 0.5%, and fail on a NaN, a
real or short record and a response that is not a filter. On the trim bench's responses the fit
misses by less than 0.12%, and its Q moves by less than 0.01% when the fit stops anywhere from
320 to 600 kHz.

The trim bench prints ``q_high`` at the best code, and the project's row ``q_high`` holds it
within 3% of 5.556 (5.389 to 5.723) at every corner. ``model_q`` now holds the model's Q
against the transistors' at the same code within 1.5%, both taken with the same fit (the fit
on the model's response agrees with the eigenvalues of its equations to four digits). The
planted fault ``chain_r3_slip`` aims at ``q_high``.

The figures before any circuit change follow (``signoff sim signoff/dhoflf.toml trim`` and
``model`` at every corner, ``--samples 0``, on f976e3d with this measurement, integrator 1
extracted).

.. list-table:: High-pair Q before the redesign
   :header-rows: 1

   * - Corner
     - Code
     - Q, transistors
     - Q, model
     - Model against transistors
   * - tt
     - 3
     - 5.475
     - 5.582
     - +1.96%
   * - slow_cold
     - 1
     - 5.364
     - 5.506
     - +2.65%
   * - slow_hot
     - 0
     - 5.542
     - 5.736
     - +3.50%
   * - fast_cold
     - 7
     - 5.260
     - 5.287
     - +0.53%
   * - fast_hot
     - 6
     - 5.543
     - 5.592
     - +0.89%

On the transistors the Q spans 5.260 to 5.543, 5.1% of 5.556, against the model's 8.1%, and it
sits low: slow_cold and fast_cold miss the row's 5.389. The model reads high at the low codes by
2 to 3.5% and agrees within 0.9% at codes 6 and 7, so the out-of-reach claim of section 6.4,
made on the model's spread, does not hold on the transistors, and the model has an error that
grows as the code falls, which the edge row did not show (0.02 to 0.56%).

7.2 Full-scale tone where the inner states peak
-----------------------------------------------

The THD row at 50 kHz cannot see an inner state clip, because the states x1 to x4 peak near
the band edge at about 2.1 to 2.2 times the input (design file equations at a state scale of
2.3, largest for x4 at 241 kHz). The command bench ``compression`` trims the filter, finds the
frequency where the largest inner state peaks from an AC run at the best code, and runs a
1 Vpp and a 0.1 Vpp differential tone there from rest with the filter enabled, reading each
output by Fourier over ten periods after 100 us. The project's row ``band_edge_compression``
holds the gain change at most 0.2 dB at slow_cold, and ``inner_swing`` prints the largest
excursion of an inner state from VCM. At the state scale of 1.8 (f976e3d) it gave 0.042 dB and
0.409 V at 232.5 kHz, code 1 (``signoff sim signoff/dhoflf.toml compression --corner
slow_cold``, 7.8 minutes on one core).

7.3 Model Q against the transistors
-----------------------------------

Failure: with the Q measured on the transistors (section 7.1), the model read 2 to 3.5% high
at the low codes. An AC run of the whole filter at tt, code 3, with every state and summing node
saved, showed where. With the model's own resistors and branches, the currents into every
summing node balance within 0.05% of the branch current on the schematic cells, but integrator
1 as drawn and extracted left 0.31%, nearly in phase with its branch current: the transistors'
integrator 1 had 0.3% more gain than the model's. On the schematic of integrator 1 the model
and the transistors agree within 0.19% (same deck with ``--schematic``).

Cause: the model bench measured each branch from one side only (the P output driven, the P
summing node read, the N side held at DC). The drawn core's two sides differ. Driven
differentially at 250 kHz, the N side carries 0.37% less capacitance than the P side, and
coupling from the top plates of one side to the other side's output (up to 69 fF on one
module) counts against the integrating capacitance when the outputs move in opposite
directions. The single-ended reading of the P side was 0.29% above the differential one.
Removing the couplings of OTA1 and CMFB1 from the extracted netlist, or the 76 fF from
``sump`` to the drain of the opposite input device, changed nothing.

Fix: ``integrating_branches`` drives the two outputs with AC +1 and -1 and takes half the
difference of the summing-node currents. The model bench then gives a Q of 5.4713 against the
transistors' 5.4749 at tt (0.06%) and 5.5416 against 5.5422 at slow_hot (0.01%), with edge
errors of 0.025% at both (``signoff sim signoff/dhoflf.toml model`` at tt and slow_hot on
55d51f5 with this change).

7.4 Bias that tracks the resistors
----------------------------------

After trimming, w0 = 1/(R C(code)) is fixed, so each integrator's lag and gain error follow its
OTA's wt alone. With a fixed share of the bench reference, OTA1's in-place wt spread 1.68 to 1
over the corners, mostly because gm = I/(n UT) falls with temperature. ``netlist/bias.sp`` now
takes its currents from a beta multiplier on a res_high_po strip of the filter's width (5.73 um).
It was drawn with K = 4 and a strip 175 um long (9.99 kOhm), and has K = 8 and 258.5 um
(14.7 kOhm) since section 7.13. Its reference device runs at 0.25 uA per square, the density
of OTA1's input pair, and the outputs mirror it directly on cascoded gate lines, except
``ib_ota1``, which copies the degenerated branch (section 7.13).
IREF only starts the core: a mirror of it pulls the core's PMOS gate down until a copy of the
core current exceeds IREF/40. The product of a pair's gm and the strip's resistance then
spreads +-3.7% over the five corners (pair at L 2) against +-20.7% with the fixed-current cell
(``bench/block/bias_gm_tb.sp`` at the five corners and five crossings, schematic). The OTA
currents follow: 0.75 times nominal at slow_cold and 1.33 times at fast_hot.

Failures met on the way, each with its fix:

* A plain beta multiplier moved gm R by 4.8% between 1.62 and 1.98 V at tt through the
  channel-length modulation of the devices that are not diodes. Self-biased cascodes on both
  core NMOS bring it to 0.5%.
* The first cascode bias resistor (0.35 um strip, 30 um) left the reference device at 45 mV of
  VDS, in triode. It is 40 um long, for a drop of 0.17 to 0.25 V.
* A PMOS copy of the core current into a separate master moved the pin-to-core ratio by 1.8%
  over the corners. The core PMOS needs 1.2 to 1.3 V of VSG at ss and -40 C, which leaves no room
  for PMOS cascodes at 1.62 V, so every output mirrors the core NMOS directly (ratio 0.999 to
  1.001).
* A strong start-up kick into the cascode line overshot the core to twice its current, and
  ready rose with ib_ota1 at 1.3 to 3.5 times its final value. A weak kick left the core 2 to
  3 us to settle, and the ready test fired with ib_ota1 at 73 to 76%. The kick is now an
  IREF-mirrored 8 uA on the PMOS gate, ended by the current comparison: the core reaches 90% in
  1.7 to 2.0 us with no overshoot.
* With the core devices at L 2 the gate line of all outputs carried about 7 pF and settled too
  slowly; at L 1 it is about 1.7 pF.
* With ``cmp`` high for not ready, the threshold PMOS's channel charge at turn-on pulled
  ``cmp`` to -0.36 V and ready glitched. The sense is reversed so that injection pushes towards
  not ready, and ``cmp`` is held low during the kick. The small tap current and the tap PMOS's
  injection then let the replica win briefly, so the tap and threshold run at 4 uA and L 8.
* During a supply ramp at ff, 1.62 V, -40 C, ``cmp`` floated to 0.6 of VDD through the
  replica's junction and gate coupling, and ready pulsed at 0.83 V of supply. 72 fF of MIM on
  ``cmp`` and a weak pull-down in the reset inverter hold it.
* ngspice reads a parameter named ``ln`` as the logarithm, and an instance name that repeats
  another's stops the run ("device already exists").

Power-down at fast_hot reads 0.0104 uA for the whole filter, and the active current at tt
1.3208 mA, of which the bias takes 16.5 uA (supply bench, old OTAs, extracted core). The
startup row read 0.55 to 5.85 mV and the wakeup row 18.4 to 41.9 us over the corners, slow_cold
being 5 us slower than before because its OTAs get 0.75 times their nominal current.

The output currents of this first cut matched less well than those of the old cell: over ten
samples at slow_cold ib_ota1 had a sigma of 4.6%, against about 1.7% per output before, which
is about 0.6% of sigma on the high-pair Q. Section 7.13 gives the fix.

7.5 Ready level under mismatch
------------------------------

The kit models threshold mismatch only: 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8
(``sw_mm_vth0`` in the kit's global models), times the model's W, L and W L factors. A current
ratio then has sigma = gm/I sqrt(sigma1^2 + sigma2^2), with gm/I from the operating point at
slow_cold. The old comparator (NMOS tap and replica W 1 L 4, sigma VT 2.07 mV, gm/I 13.1/V, and
PMOS W 10 L 2 and W 9 L 2, sigma VT 1.39 and 1.47 mV, gm/I 20.3/V) gave 3.84% and 4.10%, 5.6% in
all at slow_cold and 4.7% at tt. A part hangs once the error exceeds +11.1%, 2.0 sigma, so about
2.4% of parts at slow_cold and 0.9% at tt would never release the reset; the same deck with the
old cell hangs on seed 2 of ten. The new comparator has a PMOS tap and replica of W 32 L 8
(256 um^2, sigma VT 0.358 mV, gm/I 13.4/V, 0.68%) and NMOS diode and threshold of W 8 L 8 and
W 7.2 L 8 (sigma VT 0.418 and 0.442 mV, gm/I 14.0/V, 0.85%): 1.09% in all at slow_cold, so the
11.1% margin is 10 sigma. W 4 L 16 was not used, because at a current high enough to be fast
such a PMOS needs 1.45 V of VSG at slow_cold.

The bias bench (``bench/bias.sp``) times ready from the enable edge and prints the share of
ib_ota1's final current at that moment. Its row ``ready_mismatch`` holds ready within 5 us over
ten fixed-seed samples at slow_cold: 3.38 to 3.66 us, with ib_ota1 at 0.996 to 0.998 of its
final value (``signoff sim signoff/dhoflf.toml bias --corner slow_cold --samples 10``, with the
bias of section 7.13; the first cut read 3.42 to 3.70 us and 0.987 to 0.991). The block deck
gave 3.0 to 4.0 us at the five corners and five crossings.

7.6 OTA2 to OTA4 at the larger swing
------------------------------------

At the state scale of 2.3 a full-scale tone near the band edge takes the inner states to about
+-0.55 V a side, and the peak output currents of OTA2 to OTA4 rise about 1.28 times. Their
output stages are now class AB: 0.35 of each sink stays on the fixed gate ``ns`` and the other
0.65 copies a tenth of the opposite side's output PMOS (XM21 to XM26), so a sink can reach
about 1.65 times its rest current while the OTA keeps two poles in place. Rest currents at tt
are 130, 94 and 60 uA a side for OTA2, OTA3 and OTA4. OTA3's Miller capacitor is a fixed plate
of 60/80 of Cc0 (2.7 pF) and bits of 7, 14 and 28 unit plates selected by T2..T0 with the switch
scheme of the tuning module, so its in-place wt at tt reads 27.25, 20.4 and 15.24 MHz at codes
0, 3 and 7, in the ratios 81/60 and 81/109 of the integrating capacitance. OTA3's pair has
twice its area (147/2.1), which takes its output noise from 63.9 to 51.4 uV at tt. The input
cascodes stay. ``bench/block/ota_margin.sp`` prints VDS - VDSAT of every first-stage device at
0.7, 1.0 and 1.4 times the bias current: the least is 60.8 mV at slow_cold.

OTA2 and OTA4 keep fixed Miller capacitors. Integrator 2's gain error spans 0.52 to 0.91% and
integrator 4's 0.64 to 1.12% over the corners, which move the high Q by -0.85% and +1.10%.
Both follow the same wt spread with opposite sensitivities (-2.2 and +2.3% per 1%), so together
they move it by 0.25%.

Failures met, each with its fix:

* With the output transconductance doubled, the nulling resistors of 3 kOhm left a flat gain
  region above the zero, and the loops crossed at 100 to 160 MHz (integrator 3 at -7 degrees,
  integrator 2 at 17 to 20 degrees at slow_cold). They are now 1.5 to 2.5 kOhm.
* Long triode devices (L 20) holding the sink gates made the operating point fail at
  slow_cold. The gate now comes from a small diode, about 1.3 MOhm at every corner.
* A first class-AB stage coupled the sinks capacitively. It put a step near 50 to 100 kHz
  into the OTA response (the real part of 1/A moved by 35%), OTA3's two-pole fit missed by 12
  to 16%, and OTA2's fit at fast_cold came out with a negative second-order term, so the
  inplace bench failed. The direct cross-coupled sinks replaced it.
* OTA3 without its input cascode fell to 56 dB of in-place gain, and without the cascode
  diode's 1 uA in the tail its loads carried 20.5 uA against four times the CMFB diode, which
  left 12.6 mV of common-mode error on x3 (startup row 15.7 mV). The cascode was restored, and
  a pair of four times the area lost margin at code 0, so it has twice the area.
* Channel-length modulation raised the copied share of the sinks to 0.73 to 0.81 instead of
  0.7, leaving rest currents 15 to 60% high. The widths are set from the operating point.
* Integrator 4 read 51.2 degrees at fast_cold with 2 kOhm and 1.6 pF; it has 2.5 kOhm and
  1.9 pF. Integrator 2 (55.7 degrees) went to 2 kOhm and 1.5 pF.
* In ngspice a variable named ``scale`` clashes with the SCALE option, and signoff reads a
  dotted figure name as a plot prefix.

With these OTAs and the old bias (extracted core of the old OTA1, ``--samples 0``): active
current 1.408 mA at tt, startup 0.55 to 5.88 mV, wakeup 19.8 to 37.8 us, THD -77.4 dBc at tt and
-81.7 dBc at slow_cold, stability_dm at least 57.5 degrees (integrator 1), noise 204.6 uV at tt
and 187.4 uV at slow_cold. A transient at slow_cold, code 1, with every bias pin at 0.7 times its
current (IREF at 7 uA) gave a gain change of +0.18 dB for a 1 Vpp tone at 232 kHz, with x1
swinging from 0.17 to 1.44 V: OTA1's output stage, which these changes leave alone, limits it.

7.7 Estimated modules and the predistortion on the new stack
------------------------------------------------------------

With the tracking bias, the switched Miller capacitors of OTA1 and OTA3 and the state scale of
2.3, the in-place figures were collected at each corner's best code (``design/collect_inplace.py``
now trims the filter through signoff and runs the inplace bench on each corner's run folder at
its code). The unity-gain frequencies over w0 = 2 pi 250 kHz are given below, before (f976e3d,
code 3 at every corner) and after (this state, each corner's best code).

.. list-table:: In-place wt/w0, before / after
   :header-rows: 1

   * - Corner (code after)
     - OTA1
     - OTA2
     - OTA3
     - OTA4
     - OTA5
   * - tt (3)
     - 172 / 133
     - 145 / 144
     - 111 / 82
     - 127 / 117
     - 42 / 41
   * - slow_cold (1)
     - 170 / 122
     - 149 / 111
     - 114 / 76
     - 129 / 91
     - 43 / 32
   * - slow_hot (0)
     - 133 / 137
     - 112 / 109
     - 86 / 82
     - 97 / 89
     - 32 / 31
   * - fast_cold (7)
     - 226 / 133
     - 192 / 194
     - 148 / 84
     - 169 / 159
     - 57 / 55
   * - fast_hot (6)
     - 173 / 141
     - 142 / 188
     - 110 / 85
     - 126 / 153
     - 42 / 53

OTA1's spread over the corners fell from 1.70 to 1.15 to 1, and OTA3's from 1.72 to 1.12. The
OTAs with fixed Miller capacitors now spread as the untrimmed RC product (1.79 to 1), because
their gm follows the resistors while their capacitance does not; integrators 2 and 4 move the Q
in opposite directions (section 7.6). What is left of OTA1's spread is slow_cold, where the
L 1 tail mirror loses about 5% of its current at its low VDS (bias block deck, section 7.4).

Failure: with this predistortion (design file, blend 0.1) the trim bench gave Q from 5.191
(slow_hot, code 0) to 5.423 (slow_cold), and the model bench, which agreed with the transistors
within 0.38% at every corner, put almost all of slow_hot's deficit on the ratio of the
integrating capacitance of integrators 2 to 5 to that of integrator 1: with tt's ratios slow_hot
rose by 4.3%. The estimated modules of integrators 2 to 5 did not follow the drawn module over
the codes. Their parasitics had been fitted from a one-sided reading of the drawn module
(section 7.3), and as a fixed part plus one part a bit, which left 59 fF a module at codes 0
and 7 (0.37% at code 0, about 3% of Q through integrators 2 to 5).

Cause and fix: the coupling between two bit plates joins summing node and output only while
one is selected and the other parked on the output. ``design/module_parasitics.py`` now drives
the outputs differentially and fits a fixed part (0.954 pF), one part a selected bit (0.019,
0.081 and 0.153 pF) and one part for each pair of bits in different states (0.054, 0.002 and
0.061 pF), which meets the eight codes exactly, and ``gen_tune_cap.py`` gives the estimated
module capacitors between its bit plates. The design file's parasitic per module is the
drawn one at code 3, 1.12 pF.

With these modules and the design file's predistortion at a blend of -0.1 (``python3
design/flf.py --blend -0.1 --apply``), the trim bench gives the figures below
(``signoff sim signoff/dhoflf.toml trim --samples 0``, integrator 1 extracted).

.. list-table:: High-pair Q on the transistors after the redesign
   :header-rows: 1

   * - Corner
     - Code
     - Q
     - Against 5.556
     - Ripple (dB)
     - Edge (kHz)
   * - tt
     - 3
     - 5.539
     - -0.3%
     - 1.011
     - 247.4
   * - slow_cold
     - 1
     - 5.640
     - +1.5%
     - 1.094
     - 241.5
   * - slow_hot
     - 0
     - 5.545
     - -0.2%
     - 1.050
     - 252.6
   * - fast_cold
     - 7
     - 5.567
     - +0.2%
     - 1.073
     - 252.1
   * - fast_hot
     - 6
     - 5.466
     - -1.6%
     - 1.054
     - 251.3

The Q now spans 3.1% of 5.556 against 5.1% before the redesign, and every corner lies within
1.6% of the design value. The noise bench gives 172.8 uV at tt on the same state.

7.8 Full-scale tone at the state scale of 2.3
--------------------------------------------

Failure: with every inner state scaled by 2.3 (section 7.7), the compression row failed at
slow_cold: a 1 Vpp tone at 233 kHz gained 0.88 dB against the small tone, with an inner swing of
0.714 V (``.ci/run`` of fb64abc; the same figure from ``signoff sim signoff/dhoflf.toml
compression --corner slow_cold``). x1 swung from 0.096 to 1.48 V.

Cause: OTA1's output stage is class A (section 8.1), with 150 uA a side at nominal bias and
0.75 of that at slow_cold, while OTA2 to OTA4 have class-AB sinks (section 7.6). At a scale of
2.3 x1 peaks at 2.06 times the input near the edge, and x1 reached 0.096 V on its low side
against 1.48 V on its high side: the output stage loses control of x1 on the low half-wave.
Integrator 1's effective gain falls, and the high pair's Q rises by 6.6% for each 1% of that
gain (design file sensitivities), so the gain near the edge grows instead of compressing.

Fix: x1 keeps the scale of 1.8, and x2 to x4 keep 2.3. The design file's output gives the state
peaks against the input and the noise gain from integrator 1's input to the output at low
frequency (the summing node's conductances over the output branch's):

.. list-table:: State scale against peak and noise gain (design file)
   :header-rows: 1

   * - Scale s1 / s2 to s4
     - x1 peak
     - x2 to x4 peaks
     - Noise gain
   * - 1.8 / 1.8 (first cut)
     - 1.613
     - 1.635 to 1.724
     - 20.91
   * - 2.3 / 2.3
     - 2.061
     - 2.089 to 2.203
     - 16.80
   * - 1.8 / 2.3 (drawn)
     - 1.613
     - 2.089 to 2.203
     - 17.72

The resistors were recomputed by the design file from the in-place figures of section 7.7
(``python3 design/flf.py --blend -0.1 --apply``), and the layout redrawn by its script. The
in-place figures were not collected again for this step: only integrator 1's resistors
changed, and the transistors' Q below stays within 1.6% of the design value. The compression
bench then gives +0.072 dB at 233 kHz, code 1, with an inner swing of 0.548 V at slow_cold
(``signoff sim signoff/dhoflf.toml compression --corner slow_cold``, 11 minutes on one core).

.. list-table:: Transistors at the drawn scale (trim bench, integrator 1 extracted)
   :header-rows: 1

   * - Corner
     - Code
     - Q
     - Against 5.556
     - Ripple (dB)
     - Edge (kHz)
   * - tt
     - 3
     - 5.553
     - -0.1%
     - 1.012
     - 247.5
   * - slow_cold
     - 1
     - 5.644
     - +1.6%
     - 1.094
     - 241.5
   * - slow_hot
     - 0
     - 5.567
     - +0.2%
     - 1.033
     - 252.8
   * - fast_cold
     - 7
     - 5.571
     - +0.3%
     - 1.043
     - 252.3
   * - fast_hot
     - 6
     - 5.486
     - -1.3%
     - 1.050
     - 251.5

These come from ``signoff sim signoff/dhoflf.toml trim --samples 0`` at every corner. The noise
bench gives 184.2 uV at tt and 172.5 uV at slow_cold (``signoff sim signoff/dhoflf.toml noise
--samples 0``), against 172.8 uV at tt with x1 at 2.3.

7.9 Noise attempts on the new stack
-----------------------------------

The noise attempts on the new stack, each judged by the noise bench at tt with integrator 1
extracted, are listed below. The limit is 200 uV; the aim was 180 uV for 10% of margin.

.. list-table:: Noise attempts (uV at tt / slow_cold)
   :header-rows: 1

   * - Attempt
     - Noise
     - Outcome
   * - First cut, states at 1.8 (f976e3d)
     - 260.6 / 239.3
     - missed
   * - OTA2 to OTA4 class AB, OTA3 pair 147/2.1, old OTA1 (section 7.6)
     - 204.6 / 187.4
     - missed at tt
   * - OTA1 pair 600/1 at 190 uA, loads 142/0.75 (section 8.3)
     - 177.7 / 161.4
     - met, states at 1.8
   * - Every state at 2.3 with the tracking bias (section 7.7)
     - 172.8 / -
     - met, but the compression row failed (section 7.8)
   * - x1 at 1.8, x2 to x4 at 2.3 (drawn)
     - 184.2 / 172.5
     - met; the 180 uV aim missed by 4.2 uV at tt

The split of the drawn state at tt (``python3 bench/noise_split.py`` on the noise bench's run
folder) follows, in uV rms from 1 kHz to 1 MHz. Integrator 1 is extracted, so its devices
are not named and are given as one group, with its resistors.

.. list-table:: Noise split at tt, drawn state
   :header-rows: 1

   * - Group
     - Flicker
     - Thermal
     - Total
   * - Integrator 1 (OTA1, CMFB1, Rin, R11 to R15, switches)
     - 93.8
     - 82.7
     - 125.0
   * - R3, R2, R4, R5
     - 0
     - 55.6, 47.9, 36.0, 35.5
     - 55.6, 47.9, 36.0, 35.5
   * - OTA2, OTA3, OTA4, OTA5 pairs
     - 44.1, 39.3, 33.4, 20.7
     - 31.9, 32.9, 21.5, 16.1
     - 54.4, 51.3, 39.7, 26.2
   * - OTA3, OTA2, OTA4, OTA5 loads
     - 24.8, 17.0, 15.1, 9.1
     - 20.2, 19.7, 13.3, 9.9
     - 32.0, 26.0, 20.1, 13.4
   * - Total
     - 122.8
     - 104.1
     - 184.2

The scale of x1 was not raised above 1.8 again, since 2.3 failed the compression row and the
remaining steps would move the noise by a few uV.

7.10 Integrator 1 on its schematic and on its extraction
--------------------------------------------------------

The trim bench at tt was run with integrator 1 extracted and on its schematic (``signoff sim
signoff/dhoflf.toml trim --corner tt``, with and without ``--schematic``), and once more on its
schematic with its tuning modules replaced by the estimated modules that integrators 2 to 5
use (a scratch copy of the netlist, outside the project):

.. list-table:: Trim bench at tt, integrator 1 three ways
   :header-rows: 1

   * - Integrator 1
     - Code
     - Ripple (dB)
     - Edge (kHz)
     - High-pair Q
   * - Extracted
     - 3
     - 1.012
     - 247.5
     - 5.553
   * - Schematic
     - 2
     - 2.745
     - 195.9
     - 3.893
   * - Schematic, estimated modules
     - 3
     - 1.055
     - 247.0
     - 5.481

Almost all of the gap that the review recorded is the drawn modules' own capacitance (1.12 pF a
module at code 3, section 7.7), which the kit's MIM devices on the schematic do not carry and
the estimated modules do. The rest of the extraction, OTA1's wiring and the summing nodes,
moves the Q by 1.3% and the edge by 0.2%. The passband therefore rests on the modules'
parasitic capacitance, which the module's layout fixes, and not on OTA1's wiring.

7.11 Planted R3 slip
--------------------

Failure: the planted fault ``chain_r3_slip`` drew R3 15% short (221 um for 261 um). Run on a
copy of the project at tt, the trim bench stopped at its state check: x1 and x2 were still
moving at 100 us, x2 by 0.19 V a side between 100 and 200 us, and the operating point lay
23 mV from the wake-up's state. The design file's state matrix with integrator 3's gain
raised by 17.6% has a pole pair in the right half-plane (real part +0.011 of w0): the slip
makes an oscillator, no bench gives a value, and a crash is no catch.

Fix: the slip is a wrong tens digit, 251.19 um for 261.19 um (3.8% short), which the design
file puts at a Q of 7.97 with the filter stable. The trim bench on the patched copy at tt gives
a Q of 7.973 and 3.73 dB of ripple, so ``q_high`` (and ``passband``) fail.

7.12 Run time of the sign-off
-----------------------------

Failure: the whole ``.ci/run`` of fb64abc took 2919 s on 8 cores, 2481 s of it in the filter's
spec check, against the 40 minutes that CI is held to. Most runs of the command benches start
from a 100 us wake-up transient for their operating point, one for each code that a code
search visits, and every deck bench is a transient from rest; the extracted core of
integrator 1 with its switched Miller bits made each such transient longer. The compression
bench ran two tone transients from rest.

Cause, read from ngspice's own accounting (``rusage all``) of the wake-up deck at fast_hot,
code 3: 1062 accepted time points and 4393 Newton iterations, 55 s of analysis, of which the
device evaluation took 32 s. The 200 ns step limit and the default truncation tolerance set
the step count.

Fix:

- The wake-up that only gives the settled state (``bench/spice.py``, and the in-place
  bench's) runs on KLU with Gear integration, trtol = 50 and a 1 us step limit: 18 s of
  analysis for the same deck, with the state within 0.1 mV of the default run on every node
  at fast_hot and at slow_cold. Trapezoidal steps at trtol = 50 left a switched well at
  fast_hot 5.8 mV away from the operating point, and the state check stopped the trim bench;
  Gear damps that ringing. Every later operating point is still held to the settled state
  within 2 mV.
- The deck benches (function, wakeup, startup, thd, supply) and the compression tone runs
  run on KLU with their own step limits and tolerances. The function bench at tt gave the
  same figures within 0.001 dB at 50 kHz and 0.23 dB at -77 dB, in 2 min 35 s against 3 min
  50 s.
- Runs that start from a nodeset, and every noise run, keep the default solver.

``.ci/run`` of 3fd84c2 on a clean clone then took 31 min 24 s on 8 cores (198 minutes of
CPU), with the filter's spec check at 1395 s. Its trim bench gave the ripple, edge and Q of
the table of section 7.8, which was run before the change, to every digit given there, at
every corner.

7.13 Matching of OTA1's bias current
------------------------------------

``ib_ota1`` sets OTA1's gm and so its wt, and of the ten outputs it weighs most on the Q. In
the first cut it copied XMN1 (W 20, L 1, gm/I 27/V at slow_cold) on the gate line, so XMN1's
threshold error counted twice: once through the strip voltage V_R that sets the core current
(41.5 mV at slow_cold) and once through the mirror. Its share of the current error was
sigma(VT) (1/V_R + gm/I), about 51/V, against 27/V for the mirror device and 24/V for XMN2. With
the kit's threshold mismatch (3.356 mV um for nfet_01v8, 0.78 mV for W 20 L 1) this gives 4.6%,
as the ten samples read.

The fix has two parts, and the start-up kick follows them:

* ``ib_ota1`` is a copy of the whole degenerated branch: XMC1 as XMK2, XMM1 as XMN2 and its
  own strip XRM1 as XRC, with the gate and cascode on ng and ncg. Its own threshold error then
  counts 1/(n UT + V_R), about 10/V, and XMN1's error reaches it through V_R alone.
* K is 8 (XMN2 W 160 in 32 fingers, XMK2 W 128), and the strip is 258.5 um (14.7 kOhm) to keep
  5 uA at tt. V_R is 61 mV at slow_cold and 74 mV at tt, so the core's own offset weighs less.

What is left is mostly XMN1's 0.78 mV over 61 mV, about 1.3%. A larger XMN1 would need the
other nine outputs at the same length and would load the gate line as the L 2 core did
(section 7.4). The gate line ng now carries 520 um^2 of gate against 300, and ncg 208 um^2
against 120. With the kick ending at a quarter of the core current, this delayed the core's
start by about 0.4 us, and ready came at 3.78 to 4.10 us over the ten samples. The start-up
copy XMS2 is now an eighth of the core current (W 2.5), so the kick holds until the core carries
2 uA, against 3.75 uA final at slow_cold, and ready is back at 3.38 to 3.66 us. ``ib_ota1``
reaches 99% of its final current 2.64 us after EN at slow_cold, against 3.57 us before.

The figures of ``ib_ota1`` over ten fixed-seed samples, before and after, are given below
(``signoff sim signoff/dhoflf.toml bias --corner C --samples 10``, ``ota1_final`` of each
sample's log, in uA).

.. list-table:: ib_ota1 over ten samples (uA)
   :header-rows: 1

   * - Sample
     - slow_cold before
     - slow_cold after
     - tt before
     - tt after
   * - 1
     - 4.0194
     - 3.7958
     - 5.3023
     - 5.0505
   * - 2
     - 3.6942
     - 3.7285
     - 4.9363
     - 4.9760
   * - 3
     - 3.7571
     - 3.7639
     - 5.0078
     - 5.0146
   * - 4
     - 3.8007
     - 3.7562
     - 5.0599
     - 5.0075
   * - 5
     - 3.8349
     - 3.7746
     - 5.0854
     - 5.0241
   * - 6
     - 3.6033
     - 3.6979
     - 4.8450
     - 4.9462
   * - 7
     - 3.6429
     - 3.6985
     - 4.8866
     - 4.9446
   * - 8
     - 3.5230
     - 3.6830
     - 4.7462
     - 4.9257
   * - 9
     - 3.8745
     - 3.8036
     - 5.1316
     - 5.0570
   * - 10
     - 3.4634
     - 3.6448
     - 4.6981
     - 4.8901
   * - Sigma
     - 4.56%
     - 1.41%
     - 3.72%
     - 1.12%
   * - Ready (us)
     - 3.42 to 3.70
     - 3.38 to 3.66
     - 3.34 to 3.50
     - 3.25 to 3.45
   * - ib_ota1 at ready
     - 0.987 to 0.991
     - 0.996 to 0.998
     - 0.989 to 0.992
     - 0.997 to 0.998

At slow_cold the core current (V_R over the strip) spreads 1.45% against 2.13%, and
``ib_ota1`` against it 0.31% against 2.81%. The other nine outputs spread 3.9 to 5.3% each,
against 4.5 to 5.9% (the bench deck with every output measured, same seeds). Scaled from
section 7.4, ``ib_ota1`` now gives about 0.2% of sigma on the high-pair Q. The other figures
of the bias, before and after, are given below.

.. list-table:: Bias figures before and after
   :header-rows: 1

   * - Figure
     - Before
     - After
     - From
   * - gm R of the L 2 pair, five corners
     - 0.5048 to 0.5434 (+-3.69%)
     - 0.5044 to 0.5427 (+-3.66%)
     - ``bias_gm_tb.sp``
   * - gm R, corners and five crossings
     - +-3.97%
     - +-3.98%
     - ``bias_gm_tb.sp``
   * - ib_ota1 from 1.62 to 1.98 V, tt
     - +0.66%
     - +0.20%
     - ``bias_gm_tb.sp``
   * - ib_ota1 over ib_ota2, nominal
     - 1.000
     - 0.999 to 1.005
     - ``bias_wake_tb.sp``
   * - Ready after EN, five corners (us)
     - 3.17 to 3.59
     - 3.13 to 3.54
     - ``bias_wake_tb.sp``
   * - Peak of ib_ota1 over final, supply ramp
     - 1.000 to 1.005
     - 1.004 to 1.015
     - ``bias_ramp_tb.sp``
   * - Pin voltage for 98% of current (V)
     - 0.116 to 0.170
     - 0.127 to 0.176
     - ``bias_compliance_tb.sp``
   * - Bias power-down, fast_hot (nA)
     - 0.74
     - 1.10
     - ``bias_wake_tb.sp``
   * - startup, five corners (mV)
     - 2.13 to 8.95
     - 1.68 to 10.52
     - startup bench
   * - active_current, tt (mA)
     - 1.5147
     - 1.513
     - supply bench
   * - powerdown_current, fast_hot (uA)
     - 0.01301
     - 0.01337
     - supply bench
   * - wakeup, tt / slow_cold (us)
     - 25.11 / 59.23
     - 19.23 / 53.91
     - wakeup bench

The block decks ran at the five corners with the corner headers of the bias bench's run
folders, and ``bias_gm_tb.sp`` also at the crossings of section 5.5. At those crossings
``bias_wake_tb.sp`` gives ready at 2.97 to 3.93 us with ``ib_ota1`` at 0.996 to 0.998, and the
bias bench with ten samples at each of the five corners gives 3.02 to 3.66 us, and a sigma of
``ib_ota1`` from 0.94% to 1.41%. The filter benches ran with ``signoff sim
signoff/dhoflf.toml BENCH --samples 0``, integrator 1 extracted. The ratio of ``ib_ota1`` to
the other outputs now carries the channel-length modulation of the core's PMOS pair, because
``ib_ota1`` follows XMP1 (VSD 1.28 V at slow_cold) and the others XMP2 (0.82 V): 1.001 at tt,
1.005 at slow_cold, 1.002 at slow_hot, 1.000 at fast_cold and 0.999 at fast_hot. The
compliance of ``ib_ota1`` is about 10 mV worse, with the OTA diode at 0.40 V at slow_cold. The
wake-up at slow_cold read 59.2 us on the state before the change, against 38.1 us in the
datasheet's run of 3fd84c2, with the output still 1.1% low at 50 us. The change moves that
slow tail and gives 53.9 us. The tail itself was not followed further.

Failures met on the way:

* The copy of the degenerated branch with K = 4 brought ``ib_ota1`` to 2.04% only, because the
  core's own 2.13% was left.
* Cascodes XMK2 and XMC1 at half width (W 64) would have saved 64 um^2 of ncg, but they moved
  ``ib_ota1`` by 0.5% at slow_cold through XMN2's lower VDS, so they keep XMK1's density.
* ngspice's trapezoidal integration leaves a two-point ringing of 0.25 to 0.5% peak to peak on
  the pin currents of the bias deck, so a single time point of ``ib_ota1`` is no final value.
  The benches average over 3 us.

8 OTA1 for noise, headroom and switched compensation
====================================================

8.1 Design
----------

OTA1 keeps its NMOS input pair, the input cascode biased from the tail, the PMOS loads on the
CMFB's ``cmc``, the 0.5 uA start-up sinks, the class-A output stage and the power-down
switches. The pair, its current and the loads are larger for noise, the cascode is shorter so
that the pair node stays fast, and the Miller capacitors are switched by T2..T0 in the ratio of
the integrating capacitors, Cc(code) = 8 pF (60 + 7 code)/80. With a bias whose gm follows the
resistors, wt/w0 then holds over code and corners. The changed devices are listed below (W/L
in um, per side).

.. list-table:: OTA1 and CMFB1 before and after
   :header-rows: 1

   * - Device
     - Before
     - After
   * - Input pair XM1, XM2
     - 240/1, 60 uA
     - 600/1, 95 uA
   * - Tail XM0
     - 480/1, 120 uA
     - 800/1, 190 uA at tt
   * - Input cascode XM11, XM12
     - 150/0.5
     - 200/0.35
   * - Loads XM3, XM4
     - 90/0.75
     - 142/0.75
   * - Output stage XM5 to XM8
     - 120/0.5, 150 uA
     - unchanged
   * - Nulling resistor XR1, XR2
     - 1.55 kOhm
     - 1.19 kOhm
   * - Miller capacitor
     - 3.5 pF
     - 6 pF fixed, bits of 0.7, 1.4 and 2.8 pF
   * - CMFB1 diodes XM5, XM6
     - 15/0.75 at 10 uA
     - 21.7/0.75 at 16 uA
   * - CMFB1 error pair, tail halves
     - 30/0.5, 40/1
     - 48/0.5, 64/1

Each bit is an NMOS switch (W 2, 4 and 8 um, L 0.15, for equal Ron C) from the node between the
nulling resistor and the capacitors to the bit's plate, in an isolated p-well that is tied to
that node while the bit is selected and to VSS while it is idle. A transmission gate parks an
idle plate on the output, as in ``tune_cap``, so it neither floats nor loads the output. OTA1
gains the ports T2..T0, and the filter draws 89 uA more at tt (1.393 against 1.304 mA,
schematic, supply bench).

8.2 Headroom
------------

``bench/block/ota1_headroom.sp`` prints VDS - VDSAT of every first-stage device of OTA1 loaded
by the filter's resistors, with the bias pin currents scaled by ``ibscale`` (0.7 at slow_cold
and 1.4 at fast_hot for a bias whose gm follows the resistors). The figures below are in mV,
from the simulator's VDSAT (``signoff sim`` of the deck from a configuration under ``build/``
that holds the corners and the block decks).

.. list-table:: First-stage margins, VDS - VDSAT (mV)
   :header-rows: 1

   * - Case
     - Tail
     - Pair
     - Cascode
     - Load
     - Start-up sink
   * - slow_cold, before
     - 88
     - 86
     - 84
     - 1119
     - 334
   * - slow_cold, before, bias 0.7
     - 103
     - 77
     - 113
     - 1108
     - 364
   * - slow_cold
     - 100
     - 79
     - 86
     - 1115
     - 335
   * - slow_cold, bias 0.7
     - 115
     - 68
     - 114
     - 1106
     - 365
   * - fast_cold
     - 273
     - 73
     - 316
     - 1076
     - 734
   * - fast_hot, bias 1.4
     - 305
     - 112
     - 333
     - 851
     - 868

At slow_cold the stack holds 0.147 V across the tail, 0.124 V across the pair and 0.130 V
across the cascode under gp = 0.401 V, for 1.6 times the current and 2.5 times the pair area
of the first cut. The simulator's VDSAT is about 50 mV there, while 4 UT is 80 mV at -40 C,
so by that measure the pair keeps 43 mV and the cascode 50 mV (30 and 75 mV with the bias at
0.7). A wider output device would raise gp, but it costs loop margin (section 8.6).

8.3 Noise
---------

The split of the noise bench's runs (``bench/noise_split.py``, schematic of integrator 1, uV
rms from 1 kHz to 1 MHz) is given below, before and after.

.. list-table:: Noise split
   :header-rows: 1

   * - Group
     - tt before
     - tt after
     - slow_cold before
     - slow_cold after
   * - OTA1 pair, flicker / thermal
     - 124.6 / 53.0
     - 80.5 / 39.2
     - 119.4 / 42.7
     - 76.7 / 31.4
   * - OTA1 loads, flicker / thermal
     - 49.7 / 32.4
     - 37.5 / 24.0
     - 46.7 / 27.9
     - 35.1 / 20.6
   * - OTA1 start-up sinks and cascodes
     - 6.7, 3.4
     - 3.8, 3.4
     - 6.0, 3.3
     - 3.5, 3.5
   * - Resistors
     - 105.3
     - 105.5
     - 97.2
     - 97.1
   * - Total
     - 208.8
     - 178.2
     - 192.7
     - 163.1

With integrator 1 extracted the noise bench gives 177.7 uV at tt and 161.4 uV at slow_cold.
The pair's flicker noise still leads. Its area is bounded by the loop margin (section 8.6),
and loads longer than 0.75 um lower the ``cmc`` pole of the common-mode loop.

8.4 In-place figures
--------------------

The inplace bench (schematic, code 3) gives OTA1's figures below, wt (MHz) / A0 (dB) /
p2 (MHz). With integrator 1 extracted, wt is 33.3, 33.2, 25.6, 43.9 and 33.5 MHz.

.. list-table:: OTA1 in place
   :header-rows: 1

   * - Corner
     - Before
     - After
     - After, bias scaled
   * - tt
     - 45.8 / 71.2 / 4.02
     - 35.6 / 71.2 / 4.40
     -
   * - slow_cold
     - 45.4 / 73.4 / 4.26
     - 35.4 / 73.1 / 4.83
     - 23.2 / 71.1 (0.7)
   * - slow_hot
     - 35.4 / 70.2 / 3.28
     - 27.4 / 70.2 / 3.60
     -
   * - fast_cold
     - 60.1 / 71.9 / 5.17
     - 46.9 / 71.8 / 5.64
     -
   * - fast_hot
     - 46.2 / 68.0 / 4.06
     - 35.9 / 68.2 / 4.37
     - 49.8 / 70.0 (1.4)

The row ``ota_gain_in_place`` is met at every corner, with OTA2 still the lesser (66.9 dB at
fast_hot). OTA1's wt at code 3 is 22% below the first cut's. The reasons are in section 8.6.

8.5 Loop margins
----------------

The loop bench (schematic) and the core bench (integrator 1 extracted from the layout of
section 8.7) give OTA1's differential and common-mode margins at codes 0 and 7, in degrees.
Code 0 is the worst case at every corner, because its Miller capacitance is 0.75 of Cc0 and
its wt is the highest.

.. list-table:: OTA1 loop margins, code 0 / code 7
   :header-rows: 1

   * - Corner
     - Differential, schematic
     - Common mode, schematic
     - Differential, extracted
   * - tt
     - 77.5 / 97.0
     - 59.8 / 68.1
     - 62.4 / 83.6
   * - slow_cold
     - 68.8 / 75.2
     - 56.7 / 64.9
     - 62.6 / 74.5
   * - slow_hot
     - 82.7 / 100.1
     - 59.5 / 67.8
     - 66.8 / 87.2
   * - fast_cold
     - 71.5 / 91.9
     - 58.9 / 67.2
     - 57.8 / 79.5
   * - fast_hot
     - 71.5 / 91.2
     - 58.7 / 66.8
     - 57.1 / 80.1

Before, the schematic gave 71.8 to 89.4 degrees differential and 58.4 to 64.0 common mode, and
the extracted core 56.7 to 67.1. With integrator 1 extracted, the loop bench gives its
common-mode margin at code 0 as 54.6, 48.1, 53.2, 54.8 and 56.3 degrees (48.6 at slow_cold
before). The rows ``stability_dm`` (56.8, integrator 4 at fast_hot)
and ``stability_cm`` (56.7, integrator 1 at slow_cold) are met, and ``core_stability`` gives
57.1 degrees at fast_hot. With the bias pin currents scaled as a tracking bias would set them
(scratch copy of the bias block with OTA1's and CMFB1's mirrors scaled), integrator 1 keeps
81.4 / 102.2 degrees differential and 60.8 / 67.8 common mode at slow_cold (0.7), and 73.0 /
90.4 and 57.8 / 66.6 at fast_hot (1.4).

8.6 Attempts
------------

The steps below were run with ``bench/loop.py`` on integrator 1 (codes 0 and 7) and the inplace
bench, on frozen copies of the netlists, mostly at fast_cold and slow_cold.

- No input cascode, pair 720/2: in-place A0 of 58.8 to 60.8 dB. The pair's output conductance
  at VDS 0.25 to 0.4 V (12 uS at 76 uA, tt) set the first-stage gain near 42 dB, and L 4 or 8
  only halves it. The cascode stays, biased as before.
- Pair 720/2 with the cascode (output device 240/0.5): 28.7 degrees at tt, code 0. Pairs of
  equal gate area (1440/1, 960/1.5) gave the same. The pair's gate capacitance on the summing
  node is the cause: 4 pF from each input to VSS alone took 11 degrees at fast_cold, code 0,
  and doubling the pair from 240/1 to 480/1 at equal wt took 10.5. A larger output stage (200
  and 300 uA a side, nulling resistor retuned) gave back 0 to 3 degrees for 100 to 300 uA.
- Output device 240/0.5 for a higher gp: 24 degrees at slow_cold, through the pole of the
  nulling resistor with the larger gate capacitance. A nulling resistor of 1.9 kOhm took
  fast_cold to 46 degrees, 1.07 kOhm took slow_cold from 55 to 69 and fast_cold down by 2, so
  1.19 kOhm is drawn.
- Loads of 80/1.5 and 100/1.5 on ``cmc``: common-mode margin 32 to 35 degrees at code 0, from
  the pole of the CMFB1 diode against the load gate area near 8 MHz, and a common-mode swing
  between 0.03 and 1.3 V for 90 us after enable at slow_cold. The noise and loop benches at
  slow_cold then stopped at their check of the operating point against the settled state,
  because the wake-up had not settled by 100 us. Loads at L 0.75 with CMFB1 at 16 uA a side
  restore 57 to 60 degrees.
- Miller capacitance Cc0 from 7.0 to 8.0 pF: 64.4 to 71.5 degrees at fast_cold, code 0, for
  wt 40.5 to 35.6 MHz at tt. The extracted core gave 51.9 degrees at fast_hot with 7.0 pF.

8.7 Layout
----------

``layout/integ1.py`` places the new devices: the bit plates in OTA1's capacitor row, mirrored
about the axis, and the bit switches, inverters and park gates in a deep n-well row of their
own, each switch in its own isolated p-well. DRC (KLayout and Magic) and LVS pass
(``signoff run signoff/core.toml --only drc,lvs``). The rows were placed by the existing
script and not redrawn for matching or parasitics.

8.8 Passband
------------

The trim bench gives the ripple and edge below at each corner's best code, before and after
on the schematic of integrator 1 and after with integrator 1 extracted. The predistortion was
tuned to the extracted first cut, and on the schematic both columns miss the passband rows by
the margin that DR24 recorded. With the extracted core the ripple at fast_hot (code 6) is
2.01 dB against 1.5 dB, because OTA1's in-place wt is lower. The resistors were not changed,
and the predistortion is to be redone from the in-place figures of section 8.4.

.. list-table:: Passband, ripple (dB) / edge (kHz)
   :header-rows: 1

   * - Corner
     - Schematic, before
     - Schematic, after
     - Extracted, after
   * - tt
     - 2.72 / 196.4
     - 2.61 / 196.9
     - 1.35 / 247.7
   * - slow_cold
     - 2.79 / 194.6
     - 2.81 / 194.5
     - 1.10 / 240.6
   * - slow_hot
     - 2.72 / 183.3
     - 2.75 / 183.1
     - 1.12 / 250.6
   * - fast_cold
     - 2.67 / 195.8
     - 2.26 / 185.7
     - 1.44 / 252.7
   * - fast_hot
     - 2.61 / 197.6
     - 2.17 / 186.2
     - 2.01 / 252.4

9 Every OTA tracking the filter
==============================

9.1 Design
----------

OTA2, OTA4 and OTA5 now have Miller capacitors switched by T2..T0 in the ratio of the
integrating capacitors, Cc(code) = Cc0 (60 + 7 code)/80, built as OTA3's: a fixed plate of
60/80 of Cc0 and bits of one, two and four unit plates of 7/80 of Cc0. Each bit has its own
inverter, an NMOS select switch from the nulling resistor's node to the bit's plate in an
isolated p-well that is tied to that node while the bit is selected and to VSS while it is
idle, and a transmission gate that parks an idle plate on the output. The select switches
have one finger a unit plate, sized so that Ron C is that of OTA3's bits (1 um for 236 fF).
The OTAs gain the ports T2..T0, and integrators 2, 4 and 5 pass them on. The values are
given below (plate sides in um, per side of the OTA).

.. list-table:: Switched Miller capacitors of OTA2, OTA4 and OTA5
   :header-rows: 1

   * - OTA
     - Fixed capacitor before
     - Cc0
     - Fixed plate
     - Unit plate
     - Select switch finger
     - Nulling resistor
   * - OTA2
     - 1.5 pF
     - 1.8 pF
     - 25.81
     - 8.71 (158 fF)
     - 0.65/0.15
     - 2.0 kOhm, unchanged
   * - OTA4
     - 1.9 pF
     - 2.2 pF
     - 28.57
     - 9.65 (193 fF)
     - 0.8/0.15
     - 2.5 kOhm, unchanged
   * - OTA5
     - 5.0 pF
     - 5.0 pF
     - two of 30.46
     - 14.63 (438 fF)
     - 1.85/0.15
     - 8.5 kOhm, unchanged

Code 0 carries 0.75 of Cc0 and is the worst case at the fast corners. Cc0 was chosen with
``bench/loop.py`` on scratch copies of the netlists, run on the header and cells of the
signoff run folder at fast_cold. The differential margins at code 0 are given below, in
degrees.

.. list-table:: Loop margin at fast_cold, code 0, against Cc0 (OTA2 / OTA4 / OTA5)
   :header-rows: 1

   * - Cc0 (pF)
     - Integrator 2
     - Integrator 4
     - Integrator 5
   * - 1.5 / 1.9 / 5.0
     - 49.0
     - 52.0
     - 67.2
   * - 1.7 / 2.2 / 5.0
     - 57.1
     - 59.3
     - 67.2
   * - 1.8 / 2.3 / 5.0
     - 60.7
     - 61.4
     - 67.2
   * - 2.0 / 2.53 / 6.67
     - 66.9
     - 65.9
     - 76.4

With Cc0 at the old fixed capacitance the margins of integrators 2 and 4 fall below 55
degrees, so OTA2 was given 1.8 pF and OTA4 2.2 pF. OTA5 keeps 5.0 pF. The nulling resistors
were not changed. Each OTA's wt at tt falls by the ratio of its capacitance at code 3, by
16% for OTA2 and 13% for OTA4, and the series resistors of the predistortion take up the
extra lag (section 9.3).

9.2 In-place figures
--------------------

The in-place wt/w0 (w0 = 2 pi 250 kHz) at each corner's best code is given below, before
(``design/inplace_figures.csv`` of 4f67f5d) and after (``make predistort`` on this state).

.. list-table:: In-place wt/w0, before / after
   :header-rows: 1

   * - Corner (code)
     - OTA1
     - OTA2
     - OTA3
     - OTA4
     - OTA5
   * - tt (3)
     - 133 / 132
     - 144 / 121
     - 82 / 83
     - 117 / 102
     - 41 / 42
   * - slow_cold (1)
     - 122 / 121
     - 111 / 112
     - 76 / 77
     - 91 / 95
     - 32 / 39
   * - slow_hot (0)
     - 137 / 135
     - 109 / 123
     - 82 / 84
     - 89 / 103
     - 31 / 43
   * - fast_cold (7)
     - 133 / 132
     - 194 / 124
     - 84 / 85
     - 159 / 104
     - 55 / 43
   * - fast_hot (6)
     - 141 / 140
     - 188 / 128
     - 85 / 87
     - 153 / 107
     - 53 / 44
   * - spread
     - 1.15 / 1.15
     - 1.79 / 1.14
     - 1.12 / 1.12
     - 1.79 / 1.13
     - 1.78 / 1.12

The spread of OTA2, OTA4 and OTA5 over the corners falls from 1.79 to 1.13 or 1.14 to 1,
close to OTA1's and OTA3's. The residue is slow_cold, as for OTA1 (section 7.7). The
in-place gain of OTA2 is 74.6 dB or more at every corner.

9.3 Predistortion
-----------------

The figures of this section and of 9.4 are of the filter before the tail replicas, OTA1's
9 pF and the gated reset; section 12 gives the filter with all of them.

``make predistort`` and ``python3 design/flf.py --apply`` (blend -0.1) change the series
resistors of the modules as below, in Ohm a module. The summing resistors of integrator 1
move by less than 0.05% and R2, R4 and R5 by less than 0.2%, and the layout of integrator 1
was drawn again. DRC and LVS of the core pass (``signoff run signoff/core.toml --only
drc,lvs``), and core_stability reads 55.62 to 64.56 degrees over the corners as before.

.. list-table:: Series resistors a module
   :header-rows: 1

   * - Integrator
     - Before
     - After
   * - 1
     - 256.5
     - 256.1
   * - 2
     - 216
     - 257
   * - 3
     - 385
     - 380
   * - 4
     - 275
     - 316
   * - 5
     - 814
     - 794

The trim bench (``signoff sim signoff/dhoflf.toml trim loop inplace --samples 0``,
integrator 1 extracted) gives the figures below at each corner's best code.

.. list-table:: Passband with every OTA tracking
   :header-rows: 1

   * - Corner
     - Code
     - Ripple (dB)
     - Edge (kHz)
     - Q
     - Against 5.556
   * - tt
     - 3
     - 1.022
     - 247.4
     - 5.540
     - -0.3%
   * - slow_cold
     - 1
     - 1.065
     - 241.6
     - 5.597
     - +0.7%
   * - slow_hot
     - 0
     - 1.063
     - 252.7
     - 5.497
     - -1.1%
   * - fast_cold
     - 7
     - 1.058
     - 252.2
     - 5.597
     - +0.7%
   * - fast_hot
     - 6
     - 1.070
     - 251.3
     - 5.500
     - -1.0%

The Q spans 5.497 to 5.597 (1.8% of 5.556) against 5.486 to 5.644 (2.8%) in the last whole
sign-off run, and the ripple 1.022 to 1.070 dB. On the same state the noise bench gives 184.1 uV
at tt (184.2 before), the compression bench 0.090 dB at slow_cold (0.072), the wake-up 37.6 us
and the startup row 5.91 mV at slow_cold (38.05 us and 5.91 mV), each from ``signoff sim`` at
that corner with ``--samples 0``. The model bench, with every OTA's wt scaled by the code,
agrees with the transistors within 0.11% of edge and 0.41% of Q at every corner (0.09% and 0.35%
before). The function, wake-up, startup, THD, supply and drift rows, run at their own corners
with ``--samples 0``, are met, and the largest changes from the last whole sign-off run are in
the temperature drift (1.068 against 1.098 dB) and the power-down current (13.4 against 13.0
nA).

With ten fixed-seed mismatch samples (``--samples 10``) the ripple spans 1.032 to 1.167 dB at
tt, 1.044 to 1.177 dB at fast_cold and 1.016 to 1.214 dB at slow_hot (1.019 to 1.316, 1.043 to
1.373 and 1.029 to 1.308 before), and the edge at tt 245.8 to 248.0 kHz. The in-place gain of
OTA1 and OTA2 is 69.27 dB or more and the worst fit 1.83% (OTA5, slow_hot).

9.4 Loop margins
----------------

The loop bench gives the margins of integrators 2, 4 and 5 below, in degrees, code 0 / code 7.
Before is the state of 4f67f5d.

.. list-table:: Loop margins of integrators 2, 4 and 5, code 0 / code 7
   :header-rows: 1

   * - Corner
     - Integrator
     - Differential before
     - Differential after
     - Common mode before
     - Common mode after
   * - tt
     - 2
     - 74.7 / 72.4
     - 69.1 / 93.6
     - 61.7 / 62.1
     - 59.6 / 71.4
   * - tt
     - 4
     - 71.7 / 69.2
     - 65.3 / 87.3
     - 62.9 / 62.7
     - 60.1 / 70.7
   * - tt
     - 5
     - 80.7 / 79.6
     - 71.4 / 88.6
     - 81.2 / 81.1
     - 74.4 / 86.6
   * - slow_cold
     - 2
     - 78.4 / 76.8
     - 73.3 / 95.9
     - 61.4 / 62.3
     - 59.4 / 71.5
   * - slow_cold
     - 4
     - 76.7 / 74.9
     - 70.5 / 92.0
     - 63.6 / 63.9
     - 60.9 / 71.6
   * - slow_cold
     - 5
     - 85.1 / 84.1
     - 75.9 / 92.7
     - 83.2 / 83.4
     - 76.9 / 88.4
   * - slow_hot
     - 2
     - 80.5 / 79.0
     - 75.6 / 98.5
     - 62.6 / 63.4
     - 60.6 / 72.6
   * - slow_hot
     - 4
     - 76.6 / 74.9
     - 70.6 / 92.3
     - 64.2 / 64.5
     - 61.5 / 72.1
   * - slow_hot
     - 5
     - 84.8 / 83.9
     - 75.7 / 92.5
     - 83.3 / 83.4
     - 77.0 / 88.5
   * - fast_cold
     - 2
     - 66.9 / 63.8
     - 60.5 / 87.6
     - 60.1 / 60.4
     - 58.0 / 69.8
   * - fast_cold
     - 4
     - 66.0 / 62.8
     - 59.1 / 81.9
     - 61.4 / 60.7
     - 58.4 / 69.0
   * - fast_cold
     - 5
     - 76.8 / 75.5
     - 67.3 / 84.6
     - 79.0 / 78.8
     - 71.7 / 84.6
   * - fast_hot
     - 2
     - 69.9 / 66.8
     - 63.8 / 90.2
     - 59.8 / 60.0
     - 57.6 / 69.7
   * - fast_hot
     - 4
     - 67.1 / 63.9
     - 60.5 / 82.8
     - 61.2 / 60.6
     - 58.3 / 69.1
   * - fast_hot
     - 5
     - 77.0 / 75.7
     - 67.6 / 84.8
     - 78.6 / 78.5
     - 71.4 / 84.4

With fixed capacitors code 7 was the lesser, with switched ones code 0 is, by 21 to 27
degrees. The least differential margin of integrators 2, 4 and 5 is 59.1 degrees
(integrator 4, fast_cold, code 0) and the least common-mode one 57.6 (integrator 2,
fast_hot). Integrators 1 and 3 read as before within 0.2 degrees, so stability_dm stays at
55.62 (integrator 1, fast_cold, code 0) and stability_cm at 54.51 (integrator 1, slow_hot).

10 Second range on paper
========================

10.1 Design file
----------------

RANGE = 1 is to move the ripple edge to 1 MHz with the same response and the same resistors.
``design/flf.py`` now carries the range before any module is split. Each module becomes a
quarter part, always connected, and a three-quarter part behind a range switch on the
summing-node side; both keep their bits in the ratio (60 + 7 code)/80. A series resistor Rs sits
ahead of both parts and Rq in the quarter part alone. With the resistors held at their range-0
values, the design file solves the branch that makes each integrator ideal at 1 MHz from the
range-1 in-place figures, the same equation as the range-0 predistortion with the conductance
scale fixed. The real part of that branch is Rs + Rq, and its capacitance sets the quarter
part's trim. To first order in w R C range 0 then sees Rs + (Ron C3^2 + Rq Cq^2)/C^2, where Ron
is the range switch in series with the three-quarter part C3, so Rs and Rq follow from the two
ranges' series resistances. The range switch is counted as 0.44 mrad of lead at 250 kHz and
0.25 pF of junction a module behind Rs in both ranges, one fifth of the bits' width per farad.
The quarter part's own parasitic is taken as a quarter of the drawn module's until the split
module is drawn and extracted. Range 1's blend between the corner mean of 1/A and the worst
corner is its own, chosen for the least worst-corner error of the high Q; range 0 keeps -0.1.

10.2 Miller factors from the in-place loop margins
--------------------------------------------------

The rise k of each OTA's wt in range 1 was chosen from in-place loop margins, not from a
target. ``design/range_study.py`` copies the project into ``build/range_study``, puts every
integrating capacitor plate at a quarter of its capacitance (solved from the kit's area and
perimeter terms) and each OTA's Miller plates at 1/k, checks that the patched values reached
the simulated netlist, and runs the loop and inplace benches there through signoff with
integrator 1 on its schematic, since the layout is not scaled. Integrator 1's extracted margin
is estimated by adding the range-0 difference between its extracted and schematic loops at the
same corner and code: -13.5 to -15.0 degrees differential and -4.5 to -7.5 common mode.
Integrators 2 to 5 read within 0.8 degrees either way.

On the circuit before the tracking of section 9 (fixed Miller capacitors on OTA2, OTA4 and
OTA5), one k for every OTA gave the least differential margins below at fast_cold, the worst
corner, in degrees (integrator 1 extracted by estimate).

.. list-table:: Least differential margin at fast_cold against one k for every OTA
   :header-rows: 1

   * - k
     - Int 1
     - Int 2
     - Int 3
     - Int 4
     - Int 5
   * - 1 (range 0, extracted)
     - 55.6
     - 63.8
     - 57.9
     - 62.8
     - 75.5
   * - 1
     - 66.5
     - 74.7
     - 72.2
     - 72.6
     - 80.2
   * - 1.25
     - 56.2
     - 62.7
     - 60.9
     - 62.4
     - 72.8
   * - 1.5
     - 47.6
     - 51.2
     - 50.2
     - 53.3
     - 66.7
   * - 2
     - 33.7
     - 31.4
     - 30.6
     - 38.1
     - 57.1
   * - 3
     - 15.0
     - 4.3
     - 0.7
     - 16.1
     - 44.0

The margins fall by 35 to 40 degrees per unit of k, so the fourfold rise of the first plan is
far out of reach, as DR26 found. On the merged filter (every OTA tracking, OTA1 at 9 pF, the
tail replicas of section 11) the factors 1.35, 1.3, 1.3, 1.25 and 1.5 for OTA1 to OTA5 were
chosen as the largest that keep about 58 degrees. The runs at fast_cold and fast_hot gave the
least differential margins below (``python3 design/range_study.py --range 1 --miller ...
--corners fast_cold fast_hot --benches loop``).

.. list-table:: Range-1 least differential / common-mode margin, fast_cold and fast_hot
   :header-rows: 1

   * - Miller factors, OTA1 to OTA5
     - Int 1 (schematic)
     - Int 2
     - Int 3
     - Int 4
     - Int 5
   * - 1.35, 1.5, 1.3, 1.5, 1.9
     - 71.6 / 55.6
     - 49.0 / 41.8
     - 58.9 / 56.7
     - 50.1 / 44.9
     - 51.3 / 50.2
   * - 1.35, 1.3, 1.3, 1.3, 1.5
     - 71.6 / 55.6
     - 58.4 / 45.4
     - 58.9 / 56.6
     - 57.6 / 48.7
     - 59.1 / 58.2
   * - 1.35, 1.15, 1.3, 1.15, 1.6
     - 71.6 / 55.7
     - 65.8 / 48.4
     - 58.8 / 56.6
     - 63.7 / 51.8
     - 56.9 / 56.1
   * - 1.35, 1.1, 1.3, 1.1, 1.5
     - 71.6 / 55.7
     - 68.2 / 49.5
     - 58.8 / 56.5
     - 65.9 / 52.9
     - 59.1 / 58.2

Integrator 1's 71.6 degrees on its schematic is about 58 extracted. OTA4 takes 1.25, between
57.6 at 1.3 and 63.7 at 1.15. With tracking the worst code is 0 at the fast corners, where
the Miller capacitance is 0.75 of Cc0, so the tracking OTAs take smaller factors than on the
fixed capacitors. The common-mode margin of integrator 2 falls to 45.4 degrees at 1.3, at the
45-degree floor; the CMFB degeneration that rises with the Miller factor (DR27) is not built
yet and is what restores it. The range-1 figures at these factors, every corner at its range-0
best code (which the range-1 trim of the copy also picks) and fitted to 2 MHz, are in
``design/inplace_figures_r1.csv``. OTA1's p2 there is 22 to 25 MHz against 4 MHz in range 0,
because the quarter capacitance no longer loads the output.

10.3 High-pair Q in range 1
---------------------------

With the range-0 figures of the filter before this section's changes and every wt raised 1.5
times, the design file put the range-1 high Q at 5.289 to 6.018, far outside 5.389 to 5.723,
and found OTA1's spread of wt/w0 the larger cause: with OTA2, OTA4 and OTA5 following OTA3 and
OTA1's spread cut from 1.153 to 1.049 the window became 5.472 to 5.654 (``python3
design/flf.py`` on e5b7b3d, its table against OTA1's spread). Lowering OTA1's input
capacitance for a larger k would have bought less: one k of 4 for every OTA gave 5.447 to
5.719 on the same figures. Sections 9 and 11 therefore cut the spreads first.

On the merged filter (``python3 design/flf.py`` on this state, range-0 figures of ``make
predistort`` with integrator 1 extracted, range-1 figures of 10.2 on its schematic) the two
ranges read as below at each corner's best code.

.. list-table:: Design file, both ranges
   :header-rows: 1

   * - Corner
     - Range 0 Q
     - Range 0 ripple (dB)
     - Range 1 Q
     - Range 1 ripple (dB)
     - Range 1 edge (kHz)
   * - tt
     - 5.559
     - 1.027
     - 5.517
     - 1.070
     - 999.2
   * - slow_cold
     - 5.622
     - 1.108
     - 5.696
     - 1.265
     - 999.5
   * - slow_hot
     - 5.508
     - 1.024
     - 5.403
     - 1.106
     - 996.2
   * - fast_cold
     - 5.576
     - 1.031
     - 5.561
     - 1.143
     - 1000.0
   * - fast_hot
     - 5.509
     - 1.026
     - 5.402
     - 1.140
     - 995.0

On paper the range-1 high Q stays within 5.389 to 5.723 at every corner, by 0.013 at slow_hot
and fast_hot. The split values a module are Rs of 240, 205, 310, 253 and 666 Ohm, Rq of 708,
760, 1107, 954 and 2053 Ohm and quarter parts of 0.234 to 0.248 of the module for integrators 1
to 5, with range 1 blended 0.2 of the way to slow_cold. OTA1's remaining spread of 1.077 is the
largest term: at 1.038, with the same blend, the design file's table against the spread
(range-0 figures with each wt raised by its factor) gives 5.441 to 5.621. The margin is thin,
and the figures carry assumptions that the built range will test: integrator 1 on its schematic
in range 1 against extracted in range 0, the quarter part's parasitic taken as a quarter of the
module's, and the range switch's Ron spread over the corners not modelled (DR29 estimates 0.15%
of Q).

11 Tail references at the tail's VDS
====================================

11.1 Cause of OTA1's residual spread
------------------------------------

With the tracking bias and the switched Miller capacitors, OTA1's in-place wt/w0 still spread
1.15 to 1 over the corners, slow_cold lowest. An operating point of the bias block with OTA1 and
CMFB1 (bias pin from the bias block, the filter's loads on the outputs, each corner's best
code, a scratch deck on the kit's corner headers) shows why. The tail reference XMB4 was a
diode at a VDS of about 0.5 V while the tail XM0 sat at 0.156 V at slow_cold and 0.383 V at
fast_hot, so channel-length modulation set the mirror ratio.

.. list-table:: OTA1 tail against its bias pin current, operating point
   :header-rows: 1

   * - Corner (code)
     - Tail VDS (V)
     - Tail / pin, before
     - Tail / pin, replica
     - gm R, before
     - gm R, replica
   * - tt (3)
     - 0.274
     - 38.01
     - 37.85
     - 35.31
     - 35.17
   * - slow_cold (1)
     - 0.156
     - 35.81
     - 37.47
     - 33.01
     - 34.42
   * - slow_hot (0)
     - 0.222
     - 37.97
     - 37.95
     - 35.23
     - 35.21
   * - fast_cold (7)
     - 0.319
     - 37.69
     - 37.59
     - 34.82
     - 34.74
   * - fast_hot (6)
     - 0.383
     - 39.27
     - 38.09
     - 36.75
     - 35.73

gm R is the product of one input device's gm and a res_high_po strip of the filter's width;
the replica columns are with the reference at W 10.5.

11.2 Replica of the pair
------------------------

The tail reference now has its drain at the tail's level: a half-pair replica (XMR1 and XMR2,
gates on the two inputs, at the pair's current density) carries the reference current from
``nb`` into XMB4's drain, and ``nb`` is the gate of both XMB4 and the tail. The replica's source
follows the tail within 4 mV at every corner. With the inputs on both replica gates a
differential signal cancels in the replica as it does in the pair. XMB4 is 10.5 um wide instead
of 10 to keep 190 uA at tt. OTA2 to OTA5 got the same replica at their pairs' density (W 6.75 L
1.5, and W 9.2 L 2.1 for OTA3). In the drawn core the two replica devices sit beside XMB4 in
OTA1's NMOS row. DRC in KLayout and Magic and LVS pass
(``signoff run signoff/core.toml --only drc,lvs``).

The in-place wt of every OTA at each corner's best code is given below in MHz, from the inplace
bench run on the same corner headers and extracted core before and after (the Miller capacitors
of 11.3 included in the OTA1 column after).

.. list-table:: In-place wt (MHz) and its spread over the corners
   :header-rows: 1

   * - Corner
     - OTA1 before
     - OTA1 after
     - OTA2
     - OTA3
     - OTA4
     - OTA5
   * - tt
     - 32.99
     - 29.37
     - 30.28 / 30.2
     - 20.69 / 20.61
     - 25.45 / 25.39
     - 10.50 / 10.48
   * - slow_cold
     - 30.27
     - 28.24
     - 28.02 / 29.43
     - 19.32 / 20.24
     - 23.63 / 24.75
     - 9.81 / 10.28
   * - slow_hot
     - 33.85
     - 30.25
     - 30.68 / 30.74
     - 20.88 / 20.88
     - 25.86 / 25.9
     - 10.71 / 10.72
   * - fast_cold
     - 32.89
     - 29.34
     - 30.94 / 30.91
     - 21.32 / 21.28
     - 25.91 / 25.89
     - 10.65 / 10.64
   * - fast_hot
     - 34.90
     - 30.29
     - 31.89 / 30.95
     - 21.68 / 21.02
     - 26.70 / 25.96
     - 10.95 / 10.66
   * - spread
     - 1.153
     - 1.073
     - 1.138 / 1.052
     - 1.122 / 1.051
     - 1.130 / 1.049
     - 1.117 / 1.043

OTA2 to OTA5 are given before / after, with every OTA tracking (section 9) on both sides. OTA1
keeps a spread of 1.07 where the others reach 1.05. Its pair runs at 0.16 uA per square
against the bias core's 0.25, and its gm R still moves 3.8% between slow_cold and fast_hot in
the operating point above, so the rest is taken to come from the pair's inversion level. That
was not tried further.

11.3 Miller capacitance of OTA1
-------------------------------

The core's differential margin at fast_cold, code 0, was 55.62 degrees, and 55.47 with the
replica (``signoff sim signoff/core.toml core --corner fast_cold``). Cc0 of OTA1 went from 8 to
9 pF, every plate scaled by the same ratio: 60.18 degrees at fast_cold and 67.67 at slow_cold
on the extracted core. OTA1's in-place wt at tt falls from 33.0 to 29.4 MHz, which the
predistortion takes up. In the second range the Miller factor of OTA1 rises with Cc0, so the
range-1 Miller capacitance and its margin stay as studied (section 10.2).

11.4 Wake-up with the changed OTAs
----------------------------------

Each change of OTA1 moved the kick that the common mode's return gave the differential output
before the reset was gated (section 1.10). Without the gated reset, the wake-up at slow_cold
read 56.9 us with the replica alone, 54.0 us with Cc0 of 9 pF alone and 38.05 us without
either (``signoff sim signoff/dhoflf.toml wakeup --corner slow_cold``, integrator 1
extracted), the differential output swinging to +900 mV, -250 mV and +130 mV after the
reset. With the gated reset merged, the same bench gives 29.66 us at slow_cold and 25.99 us at
tt before the predistortion was redone.

12 Range 0 before and after
===========================

Range 0 keeps every locked row. The table below compares the whole sign-off runs before this
work (``.ci/run`` of 3fd84c2, whose figures 4f67f5d repeated) and after it (``.ci/run`` on a
clean clone of 96101ab, 42 minutes 37 s on 8 cores), with integrator 1 extracted. The after
column holds every OTA tracking (section 9), the tail replicas and OTA1's 9 pF (section 11),
the gated reset (section 1.10), the matched OTA1 bias output (section 7.13) and the
predistortion redone on all of them; the range itself is not built.

.. list-table:: Range 0, before / after
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - passband (dB)
     - 1.012 / 1.016
     - 1.094 / 1.016
     - 1.033 / 1.060
     - 1.043 / 1.075
     - 1.050 / 1.050
   * - band_edge (kHz)
     - 247.5 / 247.5
     - 241.5 / 241.7
     - 252.8 / 252.7
     - 252.2 / 252.2
     - 251.5 / 251.6
   * - q_high
     - 5.553 / 5.548
     - 5.644 / 5.552
     - 5.567 / 5.495
     - 5.571 / 5.614
     - 5.486 / 5.535
   * - stability_dm (deg)
     - 60.18 / 65.12
     - 63.67 / 67.96
     - 64.55 / 69.52
     - 55.62 / 57.96
     - 56.82 / 60.88
   * - stability_cm (deg)
     - 56.00 / 53.47
     - 54.72 / 53.12
     - 54.54 / 52.96
     - 56.28 / 52.87
     - 55.07 / 51.27
   * - core_stability (deg)
     - 60.18 / 65.34
     - 63.67 / 67.96
     - 64.55 / 69.52
     - 55.62 / 60.86
     - 56.82 / 62.30
   * - wakeup (us)
     - 25.22 / 24.23
     - 38.05 / 27.45
     - 34.88 / 30.18
     - 22.34 / 18.76
     - 18.44 / 18.42

The mismatch rows, each over ten fixed-seed samples, read as follows before / after:
passband_mismatch at tt 1.019 to 1.316 / 1.033 to 1.179 dB, band_edge_mismatch at tt 245.5
to 247.8 / 246.1 to 248.0 kHz, passband_mismatch_worst_corner 1.029 to 1.308 / 1.024 to
1.173 dB at slow_hot and 1.043 to 1.373 / 1.035 to 1.292 dB at fast_cold, and ready_mismatch
3.423 to 3.695 / 3.381 to 3.660 us at slow_cold. The high-pair Q spans 5.495 to 5.614 (2.1% of
5.556) against 5.486 to 5.644 (2.8%), and the worst mismatch sample leaves 0.21 dB of the
passband row against 0.13 dB.

The least differential margin rose from 55.62 to 57.96 degrees, integrator 3 at fast_cold
being the least now, and the core's from 55.62 to 60.86. The common-mode margin fell by 1 to
4 degrees at every corner, to 51.27 at fast_hot against a limit of 45, integrator 1 at code
0 being the least (its loop bench log at fast_cold and fast_hot). The change was not traced
to one of the merged parts; the tail replica makes the tail gate, and through the sink
reference the output sinks, follow the input common mode slightly, which is a candidate. The startup row reads 1.8 to 17.7 mV against 0.5 to 7.5 mV
before (limit 50 mV), and the active current 1.565 mA against 1.515 (limit 1.6), of which the
sink references that follow the tail take about 56 uA.

The planted faults crossed_input and chain_r3_slip no longer applied once the gated reset
added lines to the top cell, because their patches carried the old line numbers and context
(``git apply --check`` failed on both). They were rewritten against the new top cell with the
same slips, and the sign-off run above caught both.

The block decks under ``bench/block`` were edited for the new ports (T2..T0 on OTA2, OTA4 and
OTA5, ``cmok`` on CMFB2). At tt, on the corner header of the sign-off run above, ota_open,
ota_powerdown, ota_margin, ota_loop, ota_startup and ota1_headroom ran through and printed
their figures; ota_swing did not finish within a 5-minute limit and was not run further. None
of them was run at the crossings again.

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

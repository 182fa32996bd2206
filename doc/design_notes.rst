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

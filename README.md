# dhoflf

dhoflf is a fully differential fifth-order Chebyshev (1 dB ripple) low-pass filter for SKY130,
with a 250 kHz ripple band. It is the anti-alias filter ahead of the current-sense ADC of a
battery power-management chip. The channel is powered down between samples, so its main
figure is the wake-up time: 60 us to 1% of the final output.

The filter is a follow-the-leader-feedback (FLF) active-RC design. Five integrators, each a
two-stage Miller OTA with its own common-mode feedback, are cascaded, and every integrator
output is fed back to the summing node of the first. Fully differential signals replace the
inverters of a single-ended FLF, because a sign is set by crossing two wires. A
constant-gm bias block, started from the 10 uA reference, sets every OTA and CMFB current so
that the input pairs' transconductance follows the poly resistors. It also powers the filter
down and raises a ready level that releases the reset switches. Every integrating capacitor
is built from tuning modules (15 pF fixed and 1.75, 3.5 and 7 pF selected by the 3-bit code
T2..T0), and the Miller capacitors of every OTA are switched by the same code in the same
ratio, so that with the tracking bias each OTA's unity-gain frequency follows the filter's
trimmed w0. The inner states x2 to x4 are scaled by 2.3 and x1 by 1.8 for noise.

```
 INP/INN --- Rin ---+
   x1 ------ R11 ---+
   x2 ------ R12 ---+--> summing node --[ INT1 ]--> x1 --R2--[ INT2 ]--> x2 --R3--[ INT3 ]--> x3
   x3 ------ R13 ---+
   x4 ------ R14 ---+    x3 --R4--[ INT4 ]--> x4 --R5--[ INT5 ]--> x5 = OUTP/OUTN (5 pF ADC load)
   x5 ------ R15 ---+

 INTk   OTAk, its CMFB, the tuning modules (T2..T0) and the reset switches (RST)
 BIAS   IREF and EN in, bias currents of every OTA and CMFB out, RDY and RST out
```

## Results

Every row of both sign-off configurations at every corner, in the 250 kHz range, from one
whole sign-off run: `.ci/run` on a clean clone of commit 96101ab, 42 minutes 37 s on 8 cores.
The From column says what was simulated: the whole filter with integrator 1 extracted from its
layout (with its parasitic capacitance) and the other blocks from their schematics, with
estimated wire loads and module parasitics; the bias block alone from its schematic; the drawn
core alone; or the Verilog-A model compared with those transistors. Mismatch rows give the
least and greatest of ten fixed-seed samples. The rows wakeup, wakeup_final and
wakeup_short_powerdown are taken at code 3 at every corner, not at the corner's best code, and
so are startup, function, function_typical, linearity, active_current, powerdown_current,
ota_gain_in_place and inplace_fit. The row untuned_edge is the edge at code 3; stability_dm,
stability_cm and core_stability take the lesser margin of codes 0 and 7; temperature_drift
holds the code chosen at 27 C; and the other filter rows are at the corner's best code (each
sample's own, in a mismatch row).
The datasheet holds the same table. Every row is met.

| Row | Limit | Unit | From | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| wakeup | at most 60 | us | extracted integ1, rest schematic | 24.23 | 27.45 | 30.18 | 18.76 | 18.42 |
| startup | at most 50 | mV | extracted integ1, rest schematic | 1.768 | 17.7 | 3.547 | 5.594 | 15.59 |
| passband | at most 1.5 | dB | extracted integ1, rest schematic | 1.016 | 1.016 | 1.06 | 1.075 | 1.05 |
| passband_mismatch | at most 1.5 | dB | extracted integ1, rest schematic | 1.033 to 1.179 |  |  |  |  |
| band_edge | at least 230, at most 270 | kHz | extracted integ1, rest schematic | 247.5 | 241.7 | 252.7 | 252.2 | 251.6 |
| untuned_edge | printed, stretch | kHz | extracted integ1, rest schematic | 247.5 | 200.9 | 188.7 | 335.4 | 314.8 |
| attenuation_1mhz | printed, stretch | dB | extracted integ1, rest schematic | 76.3 | 77.21 | 75.46 | 75.66 | 75.69 |
| noise | at most 200 | uV | extracted integ1, rest schematic | 184.2 | 171.4 |  |  |  |
| linearity | at most -60 | dBc | extracted integ1, rest schematic | -82.69 | -76.18 |  |  |  |
| active_current | at most 1.6 | mA | extracted integ1, rest schematic | 1.565 |  |  |  |  |
| powerdown_current | at most 1 | uA | extracted integ1, rest schematic |  |  |  |  | 0.01458 |
| temperature_drift | at most 1.5, stretch | dB | extracted integ1, rest schematic | 1.026 | 1.06 | 1.06 | 1.075 | 1.075 |
| function_typical | at least 0 | dB | extracted integ1, rest schematic | 1.485 |  |  |  |  |
| function | at least 0 | dB | extracted integ1, rest schematic | 1.485 | 1.349 | 1.323 | 1.684 | 1.652 |
| stability_dm | at least 55 | deg | extracted integ1, rest schematic | 65.12 | 67.96 | 69.52 | 57.96 | 60.88 |
| stability_cm | at least 45 | deg | extracted integ1, rest schematic | 53.47 | 53.12 | 52.96 | 52.87 | 51.27 |
| model_agreement | at most 3 | % | model, extracted integ1, rest schematic | 0.08343 | 0.07213 | 0.01525 | 0.04808 | 0.1054 |
| q_high | at least 5.389, at most 5.723 |  | extracted integ1, rest schematic | 5.548 | 5.552 | 5.495 | 5.614 | 5.535 |
| model_q | at most 1.5 | % | model, extracted integ1, rest schematic | 0.28 | 0.3952 | 0.139 | 0.4329 | 0.3362 |
| band_edge_compression | at most 0.2 | dB | extracted integ1, rest schematic |  | 0.07544 |  |  |  |
| inner_swing | printed, stretch | V | extracted integ1, rest schematic |  | 0.5529 |  |  |  |
| wakeup_final | at most 5 | % | extracted integ1, rest schematic | 0.07079 | 0.2109 | 0.3591 | 0.665 | 0.4718 |
| wakeup_short_powerdown | at most 60 | us | extracted integ1, rest schematic | 24.14 | 31.09 | 30.09 | 18.7 | 18.4 |
| polarity | at most 10 | deg | extracted integ1, rest schematic | 1.097 | 1.122 | 1.07 | 1.08 | 1.08 |
| band_edge_mismatch | at least 230, at most 270 | kHz | extracted integ1, rest schematic | 246.1 to 248 |  |  |  |  |
| passband_mismatch_worst_corner | at most 1.5 | dB | extracted integ1, rest schematic |  |  | 1.024 to 1.173 | 1.035 to 1.292 |  |
| ready_mismatch | at most 5 | us | bias block, schematic |  | 3.381 to 3.66 |  |  |  |
| ota_gain_in_place | at least 66 | dB | extracted integ1, rest schematic | 70.86 | 71.22 | 69.52 | 71.9 | 69.55 |
| inplace_fit | at most 2 | % | extracted integ1, rest schematic | 1.165 | 1.58 | 1.826 | 0.6729 | 0.7682 |
| core_stability | at least 55 | deg | extracted core | 65.34 | 67.96 | 69.52 | 60.86 | 62.3 |

Both configurations are signed off in this run (SIGNOFF PASS). The core configuration has
DRC in KLayout and Magic, LVS, extraction, core_stability at every corner and the planted
layout fault; the filter's has every row above and its two planted faults (crossed input
pins of integrator 1, caught by wakeup_final, and R3 drawn 3.8% short, caught by q_high).
The noise meets its 200 uV limit with 8% of margin at tt, against the 10% aimed at (design
notes, section 7.9).

The second range, a 1 MHz ripple edge selected by a pin RANGE, is in design and not built:
`signoff/pending` lists its pin, rows, drawn core and planted fault. The design file
(`design/flf.py`) and the range study (`design/range_study.py`) give its values on paper
(design notes, section 10).

## Use

Two commands do all the set-up. The first runs the main job, the characterisation of the
whole filter: it draws the layout of integrator 1, compiles the model, runs every bench at
tt (at slow_cold for the rows held there only, and the bias bench on its ten mismatch
samples) side by side on the machine's cores, and prints one table of rows, each marked met
or missed, with what was simulated. It exits non-zero at the end if a row is missed or a run
fails. On a fresh clone of 96101ab with 8 cores and an empty HOME it took 10 min 4 s,
building included, and gave 26 rows with none missed, all in the 250 kHz range. The second passes the tests: the unit
tests of the measurement code, then `signoff run` on every configuration in `signoff/`.

```
make characterise
make test
```

Both need `signoff`, the sign-off command of this machine, together with ngspice, OpenVAF,
KLayout, Magic, Netgen and the SKY130 kit under `$PDK_ROOT`. `signoff` is not part of this project. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

`make late-bias` repeats the wake-up run at tt with the bias of OTA1 held off for 5 us after
EN, outside sign-off. `make rewake` runs the wake-up bench and the same wake-up after 2 us of
power-down from a settled active state, at tt and slow_cold. `make model` compiles the Verilog-A model of the filter with OpenVAF,
and `make model-sweeps` runs the model bench at every corner, with every tuning code and the
step response at every code, outside sign-off. `make model-noise` and `make model-thd` run
`bench/model_runs.py` on the model at every corner, for the output noise spectrum and for THD
against amplitude and frequency, with logs and CSV files under `build/sweeps/`. `make layout`
draws integrator 1 into `build/layout/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit per block, and the integrators and top cell above them |
| `bench/` | ngspice decks and the scripts of the command benches |
| `design/` | the design file, which derives the coefficients and every drawn value |
| `model/` | the Verilog-A model of the filter |
| `layout/` | the layout script of the drawn core, integrator 1 |
| `measure/` | measurement code that reads ngspice raw files |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs (`tests/cases/`) and the planted faults |
| `doc/` | datasheet, design review and design notes |

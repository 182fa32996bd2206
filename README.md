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
T2..T0), and the Miller capacitors of OTA1 and OTA3 are switched by the same code in the same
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

Every row of both sign-off configurations at every corner, from one whole sign-off run:
`.ci/run` on a clean clone of commit bf5e39e, 38 minutes on 8 cores. The From column
says what was simulated: the whole filter with integrator 1 extracted from its layout (with
its parasitic capacitance) and the other blocks from their schematics, with estimated wire
loads and module parasitics; the drawn core alone; or the Verilog-A model compared with those
transistors. Mismatch rows give the least and greatest of ten fixed-seed samples. The
datasheet holds the same table. What is not met yet, with its reason, is listed in
`signoff/pending`.

| Row | Limit | Unit | From | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| wakeup | at most 60 | us | extracted integ1, rest schematic | 25.82 | 36.93 | 33.65 | 19.21 | 19.96 |
| startup | at most 50 | mV | extracted integ1, rest schematic | 0.5556 | 5.324 | 4.26 | 5.907 | 2.426 |
| passband | at most 1.5 | dB | extracted integ1, rest schematic | 1.067 | 1.173 | 1.079 | 1.263 | 1.014 |
| passband_mismatch | at most 1.5 | dB | extracted integ1, rest schematic | 1.038 to 1.207 |  |  |  |  |
| band_edge | at least 230, at most 270 | kHz | extracted integ1, rest schematic | 246.9 | 239.6 | 250.9 | 249.2 | 252.1 |
| untuned_edge | printed, stretch | kHz | extracted integ1, rest schematic | 246.9 | 199.1 | 188.1 | 334.5 | 314.3 |
| attenuation_1mhz | printed, stretch | dB | extracted integ1, rest schematic | 76.65 | 78.08 | 75.55 | 76.27 | 75.54 |
| noise | at most 200 | uV | extracted integ1, rest schematic | 260.6 | 239.3 |  |  |  |
| linearity | at most -60 | dBc | extracted integ1, rest schematic | -81.96 | -85.09 |  |  |  |
| active_current | at most 1.6 | mA | extracted integ1, rest schematic | 1.304 |  |  |  |  |
| powerdown_current | at most 1 | uA | extracted integ1, rest schematic |  |  |  |  | 0.009949 |
| temperature_drift | at most 1.5, stretch | dB | extracted integ1, rest schematic | 1.157 | 1.233 | 1.233 | 1.263 | 1.263 |
| function_typical | at least 0 | dB | extracted integ1, rest schematic | 1.486 |  |  |  |  |
| function | at least 0 | dB | extracted integ1, rest schematic | 1.486 | 1.348 | 1.325 | 1.685 | 1.653 |
| stability_dm | at least 55 | deg | extracted integ1, rest schematic | 62.21 | 63.45 | 67.05 | 57.14 | 56.56 |
| stability_cm | at least 45 | deg | extracted integ1, rest schematic | 56.02 | 48.63 | 54.83 | 55.03 | 55.98 |
| model_agreement | at most 3 | % | model, extracted integ1, rest schematic | 0.1497 | 0.5644 | 0.02099 | 0.1053 | 0.03279 |
| model_q | at least 5.389, at most 5.723 |  | model, extracted integ1, rest schematic | 5.582 | 5.506 | 5.736 | 5.287 | 5.592 |
| wakeup_final | at most 5 | % | extracted integ1, rest schematic | 0.2784 | 0.01424 | 0.147 | 0.868 | 0.6984 |
| polarity | at most 10 | deg | extracted integ1, rest schematic | 1.097 | 1.123 | 1.082 | 1.077 | 1.08 |
| band_edge_mismatch | at least 230, at most 270 | kHz | extracted integ1, rest schematic | 245.1 to 247.8 |  |  |  |  |
| passband_mismatch_worst_corner | at most 1.5 | dB | extracted integ1, rest schematic |  |  | 1.067 to 1.274 | 1.138 to 1.374 |  |
| ota_gain_in_place | at least 66 | dB | extracted integ1, rest schematic | 70.12 | 71.88 | 68.84 | 71.12 | 66.88 |
| inplace_fit | at most 2 | % | extracted integ1, rest schematic | 1.128 | 1.491 | 1.765 | 0.6533 | 0.5868 |
| core_stability | at least 55 | deg | extracted core | 62.21 | 63.45 | 67.05 | 57.14 | 56.74 |

The core configuration is signed off in this run (SIGNOFF PASS): DRC in KLayout and Magic,
LVS, extraction, core_stability at every corner and the planted layout fault. The filter's
verdict is SIGNOFF OPEN: noise and model_q are missed, and the planted model fault waits for
model_q, all three in `signoff/pending`.

## Use

Two commands do all the set-up. The first runs the main job, the characterisation of the
whole filter: it draws the layout of integrator 1, compiles the model, runs every bench at
tt (at slow_cold for the rows held there only) side by side on the machine's cores, and
prints one table of rows, each marked met or missed, with what was simulated. It exits
non-zero at the end if a row is missed or a run fails. The second passes the tests: the unit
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
EN, outside sign-off. `make model` compiles the Verilog-A model of the filter with OpenVAF,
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

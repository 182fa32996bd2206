# dhoflf

dhoflf is a fully differential fifth-order Chebyshev (1 dB ripple) low-pass filter for SKY130,
with a 250 kHz ripple band. It is the anti-alias filter ahead of the current-sense ADC of a
battery power-management chip. The channel is powered down between samples, so its main
figure is the wake-up time: 60 us to 1% of the final output.

The filter is a follow-the-leader-feedback (FLF) active-RC design. Five integrators, each a
two-stage Miller OTA with its own common-mode feedback, are cascaded, and every integrator
output is fed back to the summing node of the first. Fully differential signals replace the
inverters of a single-ended FLF, because a sign is set by crossing two wires. A cascoded
bias block distributes the 10 uA reference, powers the filter down and raises a ready level
that releases the reset switches. Every integrating capacitor is built from tuning modules
(15 pF fixed and 1.75, 3.5 and 7 pF selected by the 3-bit code T2..T0).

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
`.ci/run` on a clean clone of commit b0bf903. The From column says whether a figure comes from
the schematic (transistors with estimated wire loads), the extracted core, or the Verilog-A
model compared with the schematic. Mismatch rows give the least and greatest of ten
fixed-seed samples. The datasheet holds the same table. What is not met
yet, with its reason, is listed in `signoff/pending`.

| Row | Limit | Unit | From | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| wakeup | at most 60 | us | schematic | 25.38 | 35.79 | 30.75 | 19.12 | 18.08 |
| startup | at most 50 | mV | schematic | 0.5556 | 5.314 | 4.264 | 5.91 | 2.424 |
| passband | at most 1.5 | dB | schematic | 1.088 | 1.102 | 1.25 | 1.245 | 1.075 |
| passband_mismatch | at most 1.5 | dB | schematic | 1.039 to 1.164 |  |  |  |  |
| band_edge | at least 230, at most 270 | kHz | schematic | 246.6 | 240.6 | 252.8 | 248.2 | 250.9 |
| untuned_edge | printed, stretch | kHz | schematic | 246.6 | 198 | 187 | 336.7 | 316.4 |
| attenuation_1mhz | printed, stretch | dB | schematic | 76.89 | 78.26 | 75.65 | 76.6 | 75.85 |
| noise | at most 200 | uV | schematic | 262 | 240.8 |  |  |  |
| linearity | at most -60 | dBc | schematic | -83.16 | -85.29 |  |  |  |
| active_current | at most 1.6 | mA | schematic | 1.304 |  |  |  |  |
| powerdown_current | at most 1 | uA | schematic |  |  |  |  | 0.008859 |
| temperature_drift | at most 1.5, stretch | dB | schematic | 1.156 | 1.25 | 1.25 | 1.245 | 1.245 |
| function_typical | at least 0 | dB | schematic | 1.494 |  |  |  |  |
| function | at least 0 | dB | schematic | 1.494 | 1.346 | 1.322 | 1.704 | 1.67 |
| stability_dm | at least 55 | deg | schematic | 68.28 | 67.81 | 74.79 | 61.17 | 60.35 |
| stability_cm | at least 45 | deg | schematic | 59.94 | 56.35 | 60 | 58.25 | 57.54 |
| model_agreement | at most 3 | % | model, schematic | 2.323 | 1.841 | 1.631 | 3.215 | 3.071 |
| model_q | at least 5.389, at most 5.723 |  | model, schematic | 5.436 | 5.428 | 5.706 | 5.265 | 5.425 |
| wakeup_final | at most 5 | % | schematic | 0.1086 | 0.1684 | 0.2939 | 0.6668 | 0.5064 |
| polarity | at most 10 | deg | schematic | 1.097 | 1.121 | 1.074 | 1.082 | 1.081 |
| band_edge_mismatch | at least 230, at most 270 | kHz | schematic | 245.8 to 247.5 |  |  |  |  |
| passband_mismatch_worst_corner | at most 1.5 | dB | schematic |  |  | 1.079 to 1.466 | 1.159 to 1.31 |  |
| ota_gain_in_place | at least 66 | dB | schematic | 70.56 | 72.31 | 69.29 | 71.57 | 67.34 |
| inplace_fit | at most 2 | % | schematic | 1.198 | 1.565 | 1.899 | 0.6842 | 0.6516 |

The core configuration's row core_stability left no figure in this run, because the core
bench did not finish at four of the five corners. On the extracted core it read 53.9 degrees
at tt (`signoff sim signoff/core.toml core --corner tt`), against at least 55. DRC, LVS and
the planted layout fault passed in the same run.

## Use

Two commands do all the set-up. The first runs the main job, the characterisation of the
whole filter at the typical corner. The second passes the tests: the unit tests of the
measurement code, then `signoff run` on every configuration in `signoff/`.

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
step response at every code, outside sign-off. `make layout` draws integrator 1 into
`build/layout/`.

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

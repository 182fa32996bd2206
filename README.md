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

## Results at the typical corner

The figures below come from the schematic (transistors, estimated wire loads) at tt, 1.8 V
and 27 C, each from one run of the bench named, `signoff sim signoff/dhoflf.toml BENCH
--corner tt`, at the commit that holds this table. The limits are those of the
specification.

| Row | Figure | Limit | Bench |
|---|---|---|---|
| wakeup | 25.7 us | at most 60 us | wakeup |
| wakeup_final | 0.07 % | at most 5% | wakeup |
| startup | 0.12 mV | at most 50 mV | startup |
| passband | 1.197 dB | at most 1.5 dB | trim, code 3 |
| band_edge | 244.4 kHz | 230 to 270 kHz | trim |
| attenuation_1mhz | 77.1 dB | printed | trim |
| polarity | 1.09 deg | at most 10 deg | trim |
| noise | 265.1 uV, not met | at most 200 uV | noise |
| linearity | -83.4 dBc | at most -60 dBc | thd |
| active_current | 1.304 mA | at most 1.6 mA | supply |
| function_typical | 1.51 dB | at least 0 dB | function |
| stability_dm | 68.4 deg | at least 55 deg | loop |
| stability_cm | 59.8 deg | at least 45 deg | loop |
| temperature_drift | 1.243 dB | at most 1.5 dB, stretch | drift |

Over the ten fixed-seed mismatch samples at tt, each at its own best code, the passband
ripple spans 1.161 to 1.317 dB (passband_mismatch, at most 1.5 dB) and the band edge 242.9 to
244.8 kHz (band_edge_mismatch, 230 to 270 kHz) (schematic, tt, trim, 10 samples).
The power-down current is specified at fast_hot only, where the supply bench gives 0.0089 uA
(schematic, fast_hot, supply). What is not met yet, with its reason,
is listed in `signoff/pending`.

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

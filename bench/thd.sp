* thd: 1 Vpp differential tone at 50 kHz, code 3
* ==============================================================================
* thd.sp             Harmonic distortion of a full-scale 50 kHz tone
* ==============================================================================

.param en_start=1 en_end=1 t_en=1u vdd_start={vdd} t_ramp=1n code=3
.include bench/levels.inc
.include bench/fixture.inc

Vtone     dif  0    SIN(0 0.5 50k)

* Every node starts at 0 V (uic): the operating point of the whole filter needs
* gmin and source stepping and costs minutes, and the filter must start from
* that state anyway.

* KLU: the same waveforms as the default solver in two-thirds of the time
* (function bench at tt); no .nodeset is given here for it to drop.
.options klu

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 100u 0 40n uic
write thd.raw v(outp) v(outn)
.endc
.end

* wakeup: enable step with 100 mV differential held
* ==============================================================================
* wakeup.sp          Wake-up from power-down with a DC input held
* ==============================================================================

.param en_start=0 en_end=1 t_en=10u vdd_start={vdd} t_ramp=1n code=3
.include bench/levels.inc
.include bench/fixture.inc

Vdc       dif  0    0.1

* Every node starts at 0 V (uic): the operating point of the whole filter needs
* gmin and source stepping and costs minutes, and the filter must start from
* that state anyway.

* KLU: the same waveforms as the default solver in two-thirds of the time
* (function bench at tt); no .nodeset is given here for it to drop.
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(xdut.rdy)
tran 20n 100u 0 50n uic
write wakeup.raw v(outp) v(outn) v(xdut.rdy)
.endc
.end

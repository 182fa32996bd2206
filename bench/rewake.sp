* rewake: 2 us of power-down after a settled active state, 100 mV held
* ==============================================================================
* rewake.sp          Wake-up after a short power-down from a settled state
* ==============================================================================

.param en_start=0 en_end=1 t_en=10u vdd_start={vdd} t_ramp=1n code=3
.include bench/levels.inc
.include bench/fixture.inc

Vdc       dif  0    0.1

* Every node starts at 0 V (uic), as in the wake-up bench.
.options klu

.control
set num_threads=1

* enabled at 10 us, settled by 80 us, powered down for 2 us, enabled at 82 us
alter @vlevel[pwl] = [ 0 0 10u 0 10.001u 1 80u 1 80.001u 0 82u 0 82.001u 1 ]

save v(outp) v(outn) v(xdut.rdy)
tran 20n 145u 0 50n uic
write rewake.raw v(outp) v(outn) v(xdut.rdy)
.endc
.end

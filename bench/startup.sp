* startup: supply ramp from 0 V with EN high
* ==============================================================================
* startup.sp         Common mode of every integrator after a supply ramp
* ==============================================================================

.param en_start=1 en_end=1 t_en=1u vdd_start=0 t_ramp=10u code=3
.include bench/levels.inc
.include bench/fixture.inc

Vdc       dif  0    0

* KLU: the same waveforms as the default solver in two-thirds of the time
* (function bench at tt); no .nodeset is given here for it to drop.
.options klu

.control
set num_threads=1
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.x3p) v(xdut.x3n)
+ v(xdut.x4p) v(xdut.x4n) v(outp) v(outn) v(vcm)
tran 20n 60u 0 50n uic
let error1 = abs((v(xdut.x1p) + v(xdut.x1n)) / 2 - v(vcm))
let error2 = abs((v(xdut.x2p) + v(xdut.x2n)) / 2 - v(vcm))
let error3 = abs((v(xdut.x3p) + v(xdut.x3n)) / 2 - v(vcm))
let error4 = abs((v(xdut.x4p) + v(xdut.x4n)) / 2 - v(vcm))
let error5 = abs((v(outp) + v(outn)) / 2 - v(vcm))
meas tran e1 find error1 at=50u
meas tran e2 find error2 at=50u
meas tran e3 find error3 at=50u
meas tran e4 find error4 at=50u
meas tran e5 find error5 at=50u
let worst = 1000 * max(max(max(e1, e2), max(e3, e4)), e5)
echo "cm_error_mv = $&worst"
.endc
.end

* supply: VDD and IREF current enabled, then disabled
* ==============================================================================
* supply.sp          Active and power-down supply current
* ==============================================================================
* The power-down figure also counts the common-mode current that the driving
* stage delivers into INP and INN, because it is drawn while the channel is off.

.param en_start=1 en_end=0 t_en=40u vdd_start={vdd} t_ramp=1n code=3
.include bench/levels.inc
.include bench/fixture.inc

Vdc       dif  0    0

* Every node starts at 0 V (uic): the operating point of the whole filter needs
* gmin and source stepping and costs minutes, and the filter must start from
* that state anyway.

* KLU: the same waveforms as the default solver in two-thirds of the time
* (function bench at tt); no .nodeset is given here for it to drop.
.options klu

.control
set num_threads=1
save i(vdd) v(sigp) v(sign) v(inp) v(inn)
tran 20n 140u 0 50n uic
let input = (v(sigp) - v(inp) + v(sign) - v(inn)) / 1k
meas tran active avg i(vdd) from=30u to=40u
meas tran idle avg i(vdd) from=130u to=140u
meas tran inflow avg input from=130u to=140u
let active_ma = -1000 * active
let powerdown_ua = 1e6 * (abs(idle) + abs(inflow))
echo "active_ma = $&active_ma"
echo "powerdown_ua = $&powerdown_ua"
.endc
.end

* ==============================================================================
* fixture.inc        Testbench surroundings of the dhoflf top cell
* ==============================================================================
* The including deck sets en_start, en_end, t_en, vdd_start, t_ramp and code,
* and drives the differential signal on node dif (volts, open circuit).

* supply, ramped only in the start-up bench
Vdd       vdd  0    PWL(0 {vdd_start} {t_ramp} {vdd})

* enable with 1 ns edges, as a fraction of the supply
Vlevel    enl  0    PWL(0 {en_start} {t_en} {en_start} {t_en+1n} {en_end})
Ben       ens  0    V = v(vdd) * v(enl)
Ren       ens  en   100

* tuning code, static, as a fraction of the supply
* The bits are source values, because alterparam and reset renew those but
* leave a parameter inside a B-source expression at its first value.
Vb2       b2   0    {floor(code/4)}
Vb1       b1   0    {floor(code/2) - 2*floor(code/4)}
Vb0       b0   0    {code - 2*floor(code/2)}
Bt2       t2s  0    V = v(vdd) * v(b2)
Bt1       t1s  0    V = v(vdd) * v(b1)
Bt0       t0s  0    V = v(vdd) * v(b0)
Rt2       t2s  t2   100
Rt1       t1s  t1   100
Rt0       t0s  t0   100

* common mode from VDD/2 through 10k
Bvcm      vcms 0    V = v(vdd) / 2
Rvcm      vcms vcm  10k

* 10 uA reference switched with EN, drawn from VDD so that the supply counts it
Biref     vdd  iref I = 10u * v(enl) * min(1, max(0, (v(vdd) - v(iref)) / 0.2))

* differential source held at VCM, 1k a side
Bsigp     sigp 0    V = v(vcms) + v(dif) / 2
Bsign     sign 0    V = v(vcms) - v(dif) / 2
Rsp       sigp inp  1k
Rsn       sign inn  1k

* filter and ADC load
Xdut      vdd 0 inp inn outp outn vcm iref en t2 t1 t0           dhoflf
Cadcp     outp 0    5p
Cadcn     outn 0    5p

tune_cap_tb: admittance per code, switch time constant and idle plates

* ==============================================================================
* tune_cap_tb.sp     Tuning capacitor admittance per code and idle plates
* ==============================================================================

vsup  vdd  0  {vdd}
vgnd  vss  0  0
va    a    0  {vdd/2}
vb    b    0  {vdd/2}
vt2   t2   0  0
vt1   t1   0  0
vt0   t0   0  0

XDUT  a  b  t2  t1  t0  vdd  vss  tune_cap

.control
set num_threads=1
op
let vsupply = v(vdd)
let vmid = v(vdd)/2
set vs = "$&vsupply"
set vm = "$&vmid"

* admittance a to b per code
foreach bit2 0 1
foreach bit1 0 1
foreach bit0 0 1
  let code = 4*$bit2 + 2*$bit1 + $bit0
  set code = "$&code"
  let level = $bit2*$vs
  alter vt2 dc = $&level
  let level = $bit1*$vs
  alter vt1 dc = $&level
  let level = $bit0*$vs
  alter vt0 dc = $&level

  alter va ac = 0
  alter vb ac = 1
  ac lin 1 250k 250k
  let omega = 2*pi*250e3
  let gre = real(i(va))
  let gim = imag(i(va))
  let ceff = gim/omega
  let tau = gre/(omega*gim)
  let lead = 1000*atan(gre/gim)
  let cerr = 100*(ceff/(15e-12 + 1.75e-12*$code) - 1)
  echo "c_code$code = $&ceff"
  echo "c_error_pct_code$code = $&cerr"
  echo "tau_250k_code$code = $&tau"
  echo "lead_250k_mrad_code$code = $&lead"
  if $code = 7
    let ronc0 = mag(v(xdut.p0))/omega
    let ronc1 = mag(v(xdut.p1))/omega
    let ronc2 = mag(v(xdut.p2))/omega
    echo "ronc_bit0 = $&ronc0"
    echo "ronc_bit1 = $&ronc1"
    echo "ronc_bit2 = $&ronc2"
  end

  ac lin 1 1meg 1meg
  let omega = 2*pi*1e6
  let gre = real(i(va))
  let gim = imag(i(va))
  let ceab = gim/omega
  set cab = "$&ceab"
  let tau = gre/(omega*gim)
  let lead = 1000*atan(gre/gim)
  echo "tau_1meg_code$code = $&tau"
  echo "lead_1meg_mrad_code$code = $&lead"

  let cbtot = abs(imag(i(vb)))/omega
  let cbpar = cbtot - $cab
  echo "cpar_b_code$code = $&cbpar"
  alter vb ac = 0
  alter va ac = 1
  ac lin 1 1meg 1meg
  let omega = 2*pi*1e6
  let catot = abs(imag(i(va)))/omega
  let capar = catot - $cab
  echo "cpar_a_code$code = $&capar"
end
end
end

* idle plates with b swinging, codes 0 and 5
alter va ac = 0
alter @vb[sin] = [ $vm 0.43 50k 0 ]
foreach code 0 5
  if $code = 0
    alter vt2 dc = 0
    alter vt0 dc = 0
  else
    alter vt2 dc = $vs
    alter vt0 dc = $vs
  end
  alter vt1 dc = 0
  tran 0.1u 200u
  let dev1 = v(xdut.p1) - v(b)
  meas tran p1_dev_max max dev1 from=180u to=200u
  meas tran p1_dev_min min dev1 from=180u to=200u
  echo "idle_p1_dev_max_code$code = $&p1_dev_max"
  echo "idle_p1_dev_min_code$code = $&p1_dev_min"
  if $code = 0
    let dev2 = v(xdut.p2) - v(b)
    meas tran p2_dev_max max dev2 from=180u to=200u
    meas tran p2_dev_min min dev2 from=180u to=200u
    echo "idle_p2_dev_max_code0 = $&p2_dev_max"
    echo "idle_p2_dev_min_code0 = $&p2_dev_min"
  end
end
.endc
.end

reset_switch_tb: on-resistance, off leakage and off capacitance

* ==============================================================================
* reset_switch_tb.sp   Reset switch on-resistance, leakage and capacitance
* ==============================================================================

vsup  vdd  0  {vdd}
vgnd  vss  0  0
vrst  rst  0  {vdd}
va    a    0  {vdd/2}
vb    b    0  {vdd/2}

XDUT  a  b  rst  vdd  vss  reset_switch

.control
set num_threads=1
op
let vmid = v(vdd)/2
let vhigh = v(vdd) - 0.3
set vm = "$&vmid"
set vtop = "$&vhigh"

* on-resistance, 10 mV across the switch
foreach point 0.3 0.4 $vm 1.3 $vtop
  let vp = $point + 0.005
  let vn = $point - 0.005
  alter va dc = $&vp
  alter vb dc = $&vn
  op
  let ron = 0.01/abs(i(va))
  echo "ron_at_$point = $&ron"
end

* off state
alter vrst dc = 0
alter va dc = $vm
alter vb dc = 0.38
tran 0.1u 20u
meas tran leak_b_low avg i(va) from=10u to=20u
echo "off_leak_a_b0p38 = $&leak_b_low"
alter vb dc = 1.24
tran 0.1u 20u
meas tran leak_b_high avg i(va) from=10u to=20u
echo "off_leak_a_b1p24 = $&leak_b_high"

* off capacitance at each side
alter vb dc = $vm
alter va ac = 1
ac lin 1 1meg 1meg
let ca = abs(imag(i(va)))/(2*pi*1e6)
echo "off_cap_a = $&ca"
alter va ac = 0
alter vb ac = 1
ac lin 1 1meg 1meg
let cb = abs(imag(i(vb)))/(2*pi*1e6)
echo "off_cap_b = $&cb"
.endc
.end

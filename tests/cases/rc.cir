* RC low-pass for the raw-file tests
* ==============================================================================
* rc.cir               RC low-pass writing the raw-file test cases
* ==============================================================================
* The raw-file tests run it with ngspice in a temporary folder; its output is not kept.

V1 in 0 DC 0 AC 1 PULSE(0 1 1u 1n 1n 1 2)
R1 in out 1k
C1 out 0 1n

* divider for the operating point: mid at 1 V
V2 ref 0 DC 1.5
R3 ref mid 1k
R4 mid 0 2k

.control
set num_threads=1

* ac, binary and ascii
ac dec 5 1k 10meg
set filetype=binary
write rc_ac_binary.raw v(in) v(out)
set filetype=ascii
write rc_ac_ascii.raw v(in) v(out)

* transient, binary
tran 0.1u 6u 0 0.1u
set filetype=binary
write rc_tran_binary.raw v(in) v(out)

* operating point, every node
op
write rc_op.raw

* both plots in one file
setplot ac1
write rc_two_plots.raw v(out)
set appendwrite
setplot tran1
write rc_two_plots.raw v(out)
.endc
.end

1.0 V step with a 2 ns edge on a 5.5 V rail

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The rail comes up over 20 us and settles before the step, so the latch
* starts from its own power-up state, not from an operating point.
vvdd5 supply 0 pwl(0 0 20u 5.5 30u 5.5 30.002u 6.5)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
tran 10n 31u
source $ROOT/build/array_sums.sp
write glitch1v.raw
.endc

.end

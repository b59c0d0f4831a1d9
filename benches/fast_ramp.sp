0 to 5.5 V in 50 ns through 1 ohm with VDD18 up and TM floating

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

vvdd5 supply 0 pwl(0 0 50n 5.5)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
tran 1n 4u
source $ROOT/build/array_sums.sp
write fast_ramp.raw
.endc

.end

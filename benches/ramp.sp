0 to 5.5 V ramp over 20 us

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

vvdd5 supply 0 pwl(0 0 20u 5.5)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
tran 10n 25u
source $ROOT/build/array_sums.sp
write ramp.raw
.endc

.end

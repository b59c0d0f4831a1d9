Idle current and power with VDD5 at the corner's supply

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

vvdd5 supply 0 pwl(0 0 50u {vdd})
rvdd5 supply VDD5 1
.save i(vvdd5) i(vvdd18)

.control
set num_threads=1
set filetype=ascii
tran 50n 100u
source $ROOT/build/array_sums.sp
write idle.raw
.endc

.end

10 ns step to 5.5 V from a 10 ohm source into 33 nF of rail decoupling

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

vvdd5 supply 0 pwl(0 0 10n 5.5)
rvdd5 supply VDD5 10
cdecouple VDD5 0 33n

.control
set num_threads=1
set filetype=ascii
tran 2n 12u
source $ROOT/build/array_sums.sp
write step_decoupled.raw
.endc

.end

5.5 V supply limited to 100 mA into 47 nF of rail decoupling

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The supply gives 100 mA until VDD5 is within 50 mV of 5.5 V.
bsupply 0 VDD5 i = 0.1 * min(1, max(0, (5.5 - v(VDD5)) / 0.05)) * min(1, time / 10n)
cdecouple VDD5 0 47n

.control
set num_threads=1
set filetype=ascii
tran 5n 20u
source $ROOT/build/array_sums.sp
write step_limited.raw
.endc

.end

1.5 V step and a 1.5 V train of 1 us period on a 5.5 V rail

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The rail comes up over 10 us and settles. A 1.5 V step with 2 ns edges
* lasts 5 us; then the train source, in series with the supply as in the
* false-trigger sweep's train deck, adds ten 0.5 us pulses of 1.5 V at a
* 1 us period, so the pulses ride on 5.5 V and see the same 1 ohm.
vvdd5 base 0 pwl(0 0 10u 5.5 15u 5.5 15.002u 7.0 20u 7.0 20.002u 5.5)
vtrain supply base pulse(0 1.5 25u 2n 2n 0.498u 1u 10)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
tran 10n 36u 14u
source $ROOT/build/array_sums.sp
write glitch15.raw
.endc

.end

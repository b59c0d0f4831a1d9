1.5 V step and a 1.5 V train of 1 us period on a 5.5 V rail

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The rail comes up over 10 us and settles. A 1.5 V step with 2 ns edges
* lasts 5 us, then ten 0.5 us pulses of 1.5 V follow at a 1 us period.
vvdd5 supply 0 pwl(0 0 10u 5.5 15u 5.5 15.002u 7.0 20u 7.0 20.002u 5.5 25u 5.5 25.002u 7.0 25.5u 7.0 25.502u 5.5 26u 5.5 26.002u 7.0 26.5u 7.0 26.502u 5.5 27u 5.5 27.002u 7.0 27.5u 7.0 27.502u 5.5 28u 5.5 28.002u 7.0 28.5u 7.0 28.502u 5.5 29u 5.5 29.002u 7.0 29.5u 7.0 29.502u 5.5 30u 5.5 30.002u 7.0 30.5u 7.0 30.502u 5.5 31u 5.5 31.002u 7.0 31.5u 7.0 31.502u 5.5 32u 5.5 32.002u 7.0 32.5u 7.0 32.502u 5.5 33u 5.5 33.002u 7.0 33.5u 7.0 33.502u 5.5 34u 5.5 34.002u 7.0 34.5u 7.0 34.502u 5.5)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
tran 10n 36u 14u
write glitch15.raw
.endc

.end

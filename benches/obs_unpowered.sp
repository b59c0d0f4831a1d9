TRIG_OBS with VDD18 and TM up before a slow VDD5 ramp

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* TM driven high at the corner's VDD5 level while VDD5 itself is absent
vtm tm_source 0 pwl(0 0 1u {vdd})
rtmdrive tm_source TM 1k

* VDD5 stays at 0 V for 10 us, then ramps over 100 us: no event
vvdd5 supply 0 pwl(0 0 10u 0 110u {vdd})
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
tran 50n 120u
source $ROOT/build/array_sums.sp
write obs_unpowered.raw
.endc

.end

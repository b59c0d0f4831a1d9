Test mode: TM high through a supply overstress ramp and a fast event

.include $ROOT/benches/dut.inc

* VDD18 up, TM driven to the corner's VDD5 through 1 kohm
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source VDD18 1
vtm tm_source 0 {vdd}
rtm tm_source TM 1k
ctm TM 0 2p
ctmvdd5 TM VDD5 0.5p

* 0 to 6 V in 1 us, recovery, down to 3 V in 20 us, then a 10 ns step to 6 V
vvdd5 supply 0 pwl(0 0 1u 6 6u 6 26u 3 31u 3 31.01u 6)
rvdd5 supply VDD5 1
* The replica's output is xobserve_REP in the drawn core and xobserve.REP in the schematic.
.save v(xdut.xcore.xobserve_REP) v(xdut.xcore.xobserve.REP)

.control
set num_threads=1
set filetype=ascii
tran 5n 41u
source $ROOT/build/array_sums.sp
write tm.raw
.endc

.end

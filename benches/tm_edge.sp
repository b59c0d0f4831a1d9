Test mode from a tester edge on TM 1 us before the overstress ramp

.include $ROOT/benches/dut.inc

* VDD18 up, TM driven from 0 to the corner's VDD5 in 10 ns through 1 kohm
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source VDD18 1
vtm tm_source 0 pwl(0 0 10n {vdd})
rtm tm_source TM 1k
ctm TM 0 2p
ctmvdd5 TM VDD5 0.5p

* the ramp and step of the tm bench, 1 us later
vvdd5 supply 0 pwl(0 0 1u 0 2u 6 7u 6 27u 3 32u 3 32.01u 6)
rvdd5 supply VDD5 1
.save v(TM) i(vtm) v(xdut.xtm.gtm)

.control
set num_threads=1
set filetype=ascii
tran 5n 42u
source $ROOT/build/array_sums.sp
write tm_edge.raw
.endc

.end

Test mode released 0.2 us after the overstress ramp

.include $ROOT/benches/dut.inc

vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source VDD18 1
vtm tm_source 0 pwl(0 {vdd} 1.2u {vdd} 1.21u 0)
rtm tm_source TM 1k
ctm TM 0 2p
ctmvdd5 TM VDD5 0.5p

* the tester holds VDD5 at 6 V
vvdd5 supply 0 pwl(0 0 1u 6)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
tran 5n 8u
source $ROOT/build/array_sums.sp
write tm_early.raw
.endc

.end

Power cycle: first power-up, idle, power-down, off time, then the 20 us ramp back

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* POWER CYCLE
* Every time is written out in off_us and down_us, which signoff sets after
* this line for each run.
.param off_us=100 down_us=1
.csparam tstop={(70 + down_us + off_us) * 1u}
vvdd5 supply 0 pwl(0 0 20u 5.5 45u 5.5 {(45 + down_us) * 1u} 0 {(45 + down_us + off_us) * 1u} 0
+ {(65 + down_us + off_us) * 1u} 5.5 {(70 + down_us + off_us) * 1u} 5.5)
rvdd5 supply VDD5 1

* CT's top plate is xtimer_TS in the drawn core and xtimer.TS in the schematic.
.save v(supply) v(xdut.xcore.xtimer_ts) v(xdut.xcore.xtimer.ts) v(xdut.xcore.hon)

.control
set num_threads=1
set filetype=ascii
tran 50n $&tstop
source $ROOT/build/array_sums.sp
write power_cycle.raw
.endc

.end

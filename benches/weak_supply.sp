5.5 V supply with a 3 mA or 10 mA limit into 1 nF of rail decoupling

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The limit is the supply's output resistance, 5.5 V into a short through
* limit_ohms: 1833 ohm for 3 mA, 550 ohm for 10 mA.
.param limit_ohms=1833
vvdd5 supply 0 pwl(0 0 10n 5.5)
rvdd5 supply VDD5 {limit_ohms}
cdecouple VDD5 0 1n

.control
set num_threads=1
set filetype=ascii
tran 5n 20u
write weak_supply.raw
.endc

.end

10 ns step to 5.5 V from a 10 ohm source into swept rail decoupling

* The sweep sets the window from the decoupling.
.param decoupling=33n
.param window=12u

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

vvdd5 supply 0 pwl(0 0 10n 5.5)
rvdd5 supply VDD5 10
cdecouple VDD5 0 {decoupling}

.tran 2n {window}

.control
set num_threads=1
set filetype=ascii
run
write rail_capacitance.raw
.endc

.end

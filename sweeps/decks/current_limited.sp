5.5 V supply with a swept current limit into swept rail decoupling

* The sweep sets the window from the limit and the decoupling. The time step
* grows with long windows to keep the raw file near 20000 points.
.param supply_limit=0.1
.param decoupling=47n
.param window=12.585u
.param time_step={max(5n, window / 20000)}

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The supply gives its limit until VDD5 is within 50 mV of 5.5 V.
bsupply 0 VDD5 i = {supply_limit} * min(1, max(0, (5.5 - v(VDD5)) / 0.05)) * min(1, time / 10n)
cdecouple VDD5 0 {decoupling}

.tran {time_step} {window}

.control
set num_threads=1
set filetype=ascii
run
write current_limited.raw
.endc

.end

TLP ladder level into the unpowered VDD5 rail

* The ladder steps the open-circuit voltage by 12.5 V (0.25 A into 50 ohm).
* Its 1 A level is 57 V, the pulse of the sign-off TLP bench.
.param open_circuit=57

.include $ROOT/benches/dut.inc
.include $ROOT/benches/esd_pads.inc

vtlp tlp 0 pwl(0 0 10n {open_circuit} 110n {open_circuit} 120n 0)
rtlp tlp VDD5 50
.save v(tlp) i(vtlp)

.control
set num_threads=1
set filetype=ascii
tran 50p 200n
write tlp_ladder.raw
.endc

.end

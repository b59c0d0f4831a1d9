1 A TLP into the unpowered VDD5 rail with VDD18 up

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

vtlp tlp 0 pwl(0 0 10n 57 110n 57 120n 0)
rtlp tlp VDD5 50
.save v(tlp) i(vtlp)

.control
set num_threads=1
set filetype=ascii
tran 50p 200n
source $ROOT/build/array_sums.sp
write tlp_vdd18.raw
.endc

.end

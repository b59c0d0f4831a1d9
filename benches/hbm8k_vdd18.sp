8 kV HBM into the unpowered VDD5 rail with VDD18 up

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc
.param hbm_volts=8000
.include $ROOT/benches/hbm_network.inc

.control
set num_threads=1
set filetype=ascii
tran 50p 1.5u
source $ROOT/build/array_sums.sp
write hbm8k_vdd18.raw
.endc

.end

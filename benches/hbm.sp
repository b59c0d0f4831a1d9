2 kV HBM into the unpowered VDD5 rail

.include $ROOT/benches/dut.inc
.include $ROOT/benches/esd_pads.inc

.param hbm_volts=2000
.include $ROOT/benches/hbm_network.inc

.control
set num_threads=1
set filetype=ascii
tran 50p 1u
source $ROOT/build/array_sums.sp
write hbm.raw
.endc

.end

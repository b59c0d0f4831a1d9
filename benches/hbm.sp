2 kV HBM into the unpowered VDD5 rail

.include $ROOT/benches/dut.inc
.include $ROOT/benches/esd_pads.inc

* HBM NETWORK
* A 2 kV step behind the uncharged 100 pF stands in for the charged
* capacitor, and keeps every node at 0 V for the operating point. The 7.5 uH
* keeps the current near zero during the 1 ns edge.
vhbm charge 0 pwl(0 0 1n 2000)
chbm charge hbm1 100p
rhbm hbm1 hbm2 1.5k
lhbm hbm2 VDD5 7.5u

.control
set num_threads=1
set filetype=ascii
tran 50p 1u
write hbm.raw
.endc

.end

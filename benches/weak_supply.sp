5.5 V supply with a current limit of a few milliamperes into 1 nF of rail decoupling

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* CURRENT LIMIT
* A PMOS mirror of the kit's 5 V devices, one W=500 L=8 unit per milliampere
* on both sides. It holds limit_ma to within a few percent from a short up to
* about 1 V below the supply. The reference steps up with the supply so that
* the operating point at time 0 has every node at ground.
.param limit_ma=3
vvdd5 supply 0 pwl(0 0 10n 5.5)
ireference bias 0 pwl(0 0 10n {limit_ma * 1m})
xreference bias bias supply supply sky130_fd_pr__pfet_g5v0d10v5 L=8 W=500 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m={limit_ma}
xlimit VDD5 bias supply supply sky130_fd_pr__pfet_g5v0d10v5 L=8 W=500 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m={limit_ma}
cdecouple VDD5 0 1n
.save v(xdut.xcore.hon) v(bias) i(vvdd5)

.control
set num_threads=1
set filetype=ascii
tran 5n 20u
source $ROOT/build/array_sums.sp
write weak_supply.raw
.endc

.end

1 A TLP line switched onto the powered VDD5 rail, 100 ns flat top

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The rail comes up over 20 us through 10 ohm and settles for 5 us.
vvdd5 supply 0 pwl(0 0 20u 5.5)
rvdd5 supply VDD5 10

* 57 V open circuit behind 50 ohm. The relay connects the line only for the
* pulse, so that its 50 ohm does not load the rail before and after.
vtlp tlp 0 pwl(0 0 25u 0 25.01u 57 25.11u 57 25.12u 0)
rtlp tlp line 50
stlp line VDD5 relay 0 relay
vrelay relay 0 pwl(0 0 24.9995u 0 25.0005u 1 25.1195u 1 25.1205u 0)
.model relay sw vt=0.5 vh=0.1 ron=0.01 roff=1g
.save v(tlp) i(vtlp) i(vvdd5)

.control
set num_threads=1
set filetype=ascii
tran 2n 32u 20u
source $ROOT/build/array_sums.sp
write powered_zap.raw
.endc

.end

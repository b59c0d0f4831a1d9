1 A TLP onto the VDD5 pin of a powered rail

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

vvdd5 supply 0 pwl(0 0 20u {vdd})
rvdd5 supply VDD5 10

* 57 V open circuit behind 50 ohm, 5 us after the rail is up. The line is
* switched onto the pin only for the pulse, as the tester's relay does, so
* that its 50 ohm does not load the powered rail before and after.
vtlp tlp 0 pwl(0 0 25u 0 25.01u 57 25.11u 57 25.12u 0)
rtlp tlp line 50
stlp line VDD5 relay 0 relay
vrelay relay 0 pwl(0 0 24.9995u 0 25.0005u 1 25.1195u 1 25.1205u 0)
.model relay sw vt=0.5 vh=0.1 ron=0.01 roff=1g
.save v(tlp) i(vtlp) i(vvdd5)

.control
set num_threads=1
set filetype=ascii
tran 2n 40u
write powered_zap.raw
.endc

.end

1 A TLP line switched onto the powered VDD5 rail, 1 us flat top, then a second 100 ns line

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

* The rail comes up over 20 us through 10 ohm and settles for 5 us.
vvdd5 supply 0 pwl(0 0 20u 5.5)
rvdd5 supply VDD5 10

* 57 V open circuit behind 50 ohm by default, v_line for the rows over the
* line's amplitude. The second line comes 2 us after the first ends, inside
* the bypass window.
.param v_line=57
vtlp tlp 0 pwl(0 0 25u 0 25.01u {v_line} 26.01u {v_line} 26.02u 0 28.02u 0 28.03u {v_line} 28.13u {v_line} 28.14u 0)
rtlp tlp line 50
stlp line VDD5 relay 0 relay
vrelay relay 0 pwl(0 0 24.9995u 0 25.0005u 1 26.0195u 1 26.0205u 0 28.0195u 0 28.0205u 1 28.1395u 1 28.1405u 0)
.model relay sw vt=0.5 vh=0.1 ron=0.01 roff=1g
.save v(tlp) i(vtlp) i(vvdd5)

.control
set num_threads=1
set filetype=ascii
tran 2n 34u 20u
source $ROOT/build/array_sums.sp
write powered_zap_long.raw
.endc

.end

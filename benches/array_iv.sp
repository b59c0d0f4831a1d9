Clamp array I-V: VDD5 where the pin current passes 1 A, GATE held at VDD5

* The line climbs slowly behind 10 ohm, so the array sees a quasi-static
* ramp up to about 1.5 A. GATE follows VDD5 through 50 ohm, standing in for
* the driver's pull-up that holds it through a zap. No DC flows into the
* gate, so the value only sets how closely it follows.
vline line 0 pwl(0 0 2u 20)
rline line VDD5 10
rdrive VDD5 GATE 50
xdut VDD5 0 GATE clamp_array
.save v(VDD5) i(vline)

.control
set num_threads=1
set filetype=ascii
tran 1n 2u 0 2n
write array_iv.raw
.endc

.end

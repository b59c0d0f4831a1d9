Decision on a powered rail: latch and driver with VDD5 ramped from 5.5 V at 0.9 V/ns

* The rail comes up over 20 us and settles, so the latch starts unset and
* DETN sits at VDD5 behind R_DET and C_DET. VDD5 then climbs at 0.9 V/ns, as
* a 1 A line lifts 100 pF, and stops at 9 V.
.include $ROOT/build/xschem/rc_detector.spice
.include $ROOT/build/xschem/trigger_latch.spice
.include $ROOT/build/xschem/hold_timer.spice
.include $ROOT/build/xschem/clamp_driver.spice

vvdd5 supply 0 pwl(0 0 20u 5.5 25u 5.5 25.00389u 9.0)
rvdd5 supply vdd5 0.1
vdis dis_source 0 0
rdis dis_source dis 1k

xdetector vdd5 0 detn set gsb hon rc_detector
xlatch vdd5 0 detn set dis hold trigger_latch
xtimer vdd5 0 hold sd hon hold_timer
xdriver vdd5 0 set gate gsb dis hon sd clamp_driver
carray gate 0 6.5p

.save v(vdd5) v(detn) v(set) v(gate)

.control
set num_threads=1
set filetype=ascii
tran 1n 25.02u 24.99u
write decision.raw
.endc

.end

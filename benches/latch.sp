Latch set and reset lags at 2.2 V and 5.5 V, DETN swept slowly down and back

* Each supply has its own latch and driver. The rail and DETN come up
* together over 20 us, so the latch starts unset from a ramp and not from an
* operating point. DETN then falls at 10 mV/us and climbs back to the rail.
* At 2.2 V the sweep stops at 0 V on DETN, a lag of 2.2 V.

* The leaf cells are included here, since the core that signoff supplies is
* drawn and extracted flat.
.include $ROOT/build/xschem/trigger_latch.spice
.include $ROOT/build/xschem/hold_timer.spice
.include $ROOT/build/xschem/clamp_driver.spice

* 2.2 V SUPPLY
vvdd5_2v2 vdd5_2v2 0 pwl(0 0 20u 2.2)
vdetn_2v2 detn_source_2v2 0 pwl(0 0 20u 2.2 40u 2.2 260u 0 480u 2.2)
rdetn_2v2 detn_source_2v2 detn_2v2 1k
vdis_2v2 dis_source_2v2 0 0
rdis_2v2 dis_source_2v2 dis_2v2 1k
xlatch_2v2 vdd5_2v2 0 detn_2v2 set_2v2 dis_2v2 hold_2v2 trigger_latch
xtimer_2v2 vdd5_2v2 0 hold_2v2 sd_2v2 hon_2v2 hold_timer
xdriver_2v2 vdd5_2v2 0 set_2v2 gate_2v2 gsb_2v2 dis_2v2 hon_2v2 sd_2v2 clamp_driver
carray_2v2 gate_2v2 0 6.5p

* 5.5 V SUPPLY
vvdd5_5v5 vdd5_5v5 0 pwl(0 0 20u 5.5)
vdetn_5v5 detn_source_5v5 0 pwl(0 0 20u 5.5 40u 5.5 290u 3.0 540u 5.5)
rdetn_5v5 detn_source_5v5 detn_5v5 1k
vdis_5v5 dis_source_5v5 0 0
rdis_5v5 dis_source_5v5 dis_5v5 1k
xlatch_5v5 vdd5_5v5 0 detn_5v5 set_5v5 dis_5v5 hold_5v5 trigger_latch
xtimer_5v5 vdd5_5v5 0 hold_5v5 sd_5v5 hon_5v5 hold_timer
xdriver_5v5 vdd5_5v5 0 set_5v5 gate_5v5 gsb_5v5 dis_5v5 hon_5v5 sd_5v5 clamp_driver
carray_5v5 gate_5v5 0 6.5p

.save v(vdd5_2v2) v(detn_2v2) v(set_2v2)
.save v(vdd5_5v5) v(detn_5v5) v(set_5v5)

.control
set num_threads=1
set filetype=ascii
tran 100n 560u 0 100n
write latch.raw
.endc

.end

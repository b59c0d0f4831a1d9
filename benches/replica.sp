INV1 against its replica: DETN swept slowly down on a 5.5 V rail

* The latch carries its driver and the replica its own inverters, as in the
* core. The rail and DETN come up together over 20 us, then DETN falls at
* 10 mV/us. The leaf cells are included here, since the core that signoff
* supplies is drawn and extracted flat.
.include $ROOT/build/xschem/trigger_latch.spice
.include $ROOT/build/xschem/hold_timer.spice
.include $ROOT/build/xschem/clamp_driver.spice
.include $ROOT/build/xschem/observe.spice

vvdd5 vdd5 0 pwl(0 0 20u 5.5)
vdetn detn_source 0 pwl(0 0 20u 5.5 40u 5.5 240u 3.5)
rdetn detn_source detn 1k
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
vdis dis_source 0 0
rdis dis_source dis 1k

xlatch vdd5 0 detn set dis hold trigger_latch
xtimer vdd5 0 hold sd hon hold_timer
xdriver vdd5 0 set gate gsb dis hon sd clamp_driver
carray gate 0 6.5p
xobserve vdd5 0 vdd18 detn det trig_obs observe
xlogic trig_obs 0 0 vdd18 vdd18 logic_in sky130_fd_sc_hd__inv_1

.save v(vdd5) v(detn) v(set) v(xobserve.rep)

.control
set num_threads=1
set filetype=ascii
tran 100n 240u 0 100n
write replica.raw
.endc

.end

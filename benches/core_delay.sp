Trigger delay of the core on the 2 kV HBM edge, clamp array as the gate load

* The core is the drawn one where signoff supplies it. The array stays
* schematic under its estimated bus and gate-line loads.
.include $ROOT/spice/clamp_array.spice
.include $ROOT/build/xschem/clamp_unit.spice

xcore VDD5 0 VDD18 TM GATE TRIG_OBS trigger_core
xarray VDD5 0 GATE clamp_array
crail VDD5 0 100p
xlogic TRIG_OBS 0 0 VDD18 VDD18 logic_in sky130_fd_sc_hd__inv_1
cobswire TRIG_OBS 0 50f

.include $ROOT/benches/esd_pads.inc

.param hbm_volts=2000
.include $ROOT/benches/hbm_network.inc
.save v(VDD5) v(GATE)

.control
set num_threads=1
set filetype=ascii
tran 10p 30n
write core_delay.raw
.endc

.end

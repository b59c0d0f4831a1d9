Trigger delay of the core on the 2 kV HBM edge, clamp array as the gate load

* The core is the drawn one where signoff supplies it. This configuration
* lists only the core, so the array comes in here as schematic under its
* estimated bus and gate-line loads.
.include $ROOT/build/spice/clamp_array_wired.spice

.subckt core_and_array VDD5 VSS VDD18 TM TRIG_OBS
xcore VDD5 VSS VDD18 TM GATE TRIG_OBS trigger_core
xarray VDD5 VSS GATE clamp_array
.ends core_and_array

xdut VDD5 0 VDD18 TM TRIG_OBS core_and_array
crail VDD5 0 100p
cobs TRIG_OBS 0 50f
.save v(VDD5) v(xdut.gate)

.include $ROOT/benches/esd_pads.inc

.param hbm_volts=2000
.include $ROOT/benches/hbm_network.inc

.control
set num_threads=1
set filetype=ascii
tran 10p 30n
write core_delay.raw
.endc

.end

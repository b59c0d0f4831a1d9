Trigger delay of the core on the 2 kV HBM edge, clamp array as the gate load

* The core is the drawn one where signoff supplies it. The array stays
* schematic under its estimated bus and gate-line loads; this configuration
* lists only the core, so the array's unit comes in here.
.include $ROOT/build/xschem/clamp_unit.spice
.include $ROOT/benches/dut.inc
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

* The IP as every bench sees it: VDD5 pin with 100 pF of rail, TRIG_OBS into
* a 1.8 V logic input and 50 fF of wire.

.include $ROOT/spice/vdd5_clamp.spice
.include $ROOT/spice/tm_protect.spice
.include $ROOT/spice/array_buses.spice

* channel and substrate currents of every drawn array device, summed after
* the run by build/array_sums.sp
.include $ROOT/build/clamp_channel.inc

xdut VDD5 0 VDD18 TM TRIG_OBS vdd5_clamp
crail VDD5 0 100p

* OBSERVE LOAD
xlogic TRIG_OBS 0 0 VDD18 VDD18 logic_in sky130_fd_sc_hd__inv_1
cobswire TRIG_OBS 0 50f

.save v(VDD5) v(VDD18) v(TRIG_OBS) v(xdut.xcore.SET) v(xdut.xcore.SD) v(xdut.xcore.DIS)
.save v(xdut.gate)

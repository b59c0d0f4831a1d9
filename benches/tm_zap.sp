2 kV HBM between TM and VSS, VDD5 or VDD18, supplies unpowered

.include $ROOT/spice/vdd5_clamp.spice
.include $ROOT/spice/tm_protect.spice
.include $ROOT/spice/array_buses.spice

* The kit's 1.8 V rail clamp stands in for the chip's own VDD18 clamp, which
* carries the zaps against VDD18.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice

* Reference pin (0 VSS, 1 VDD5, 2 VDD18) and polarity of the zap
.param ref=0 polarity=1

xdut VDD5 VSS VDD18 TM TRIG_OBS vdd5_clamp
xvdd18clamp VDD18 vdd18_gate VSS sky130_fd_io__top_lvclamp

* BENCH CAPACITANCE
crail VDD5 VSS 100p
cvdd18 VDD18 VSS 100p
ctm TM VSS 2p
ctmvdd5 TM VDD5 0.5p
xlogic TRIG_OBS VSS VSS VDD18 VDD18 logic_in sky130_fd_sc_hd__inv_1
cobswire TRIG_OBS VSS 50f

* The reference pin is the bench ground, and every other pin floats. The
* 1 Gohm paths only give the operating point a reference.
rvss VSS 0 {ref == 0 ? 1m : 1g}
rvdd5 VDD5 0 {ref == 1 ? 1m : 1g}
rvdd18 VDD18 0 {ref == 2 ? 1m : 1g}
rtm TM 0 1g

* HBM NETWORK
* hbm_network.inc drives a pin named VDD5, so it is wrapped to drive TM.
.param hbm_volts={polarity * 2000}
.subckt hbm_into_pin VDD5
.include $ROOT/benches/hbm_network.inc
.ends hbm_into_pin
xhbm TM hbm_into_pin

* ts is xtest_ts in the drawn core and xtest.ts in the schematic.
.save v(TM) v(VSS) v(VDD5) v(VDD18) v(xdut.tmi) v(xdut.xtm.gtm)
.save v(xdut.xcore.xtest_ts) v(xdut.xcore.xtest.ts)

.control
set num_threads=1
set filetype=ascii
tran 50p 400n
write tm_zap.raw
.endc

.end

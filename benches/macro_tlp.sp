1 A TLP into the unpowered VDD5 pin of the drawn macro

* The macro comes whole from its extraction, so only its pins are probed.
xdut VDD5 0 VDD18 TM TRIG_OBS vdd5_clamp
crail VDD5 0 100p
xlogic TRIG_OBS 0 0 VDD18 VDD18 logic_in sky130_fd_sc_hd__inv_1
cobswire TRIG_OBS 0 50f
.include $ROOT/benches/esd_pads.inc

* 57 V open circuit behind 50 ohm: 1 A at 7 V
vtlp tlp 0 pwl(0 0 10n 57 110n 57 120n 0)
rtlp tlp VDD5 50
.save v(VDD5) v(tlp) i(vtlp)

.control
set num_threads=1
set filetype=ascii
tran 50p 200n
write macro_tlp.raw
.endc

.end

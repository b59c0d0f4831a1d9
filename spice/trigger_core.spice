.subckt trigger_core VDD5 VSS VDD18 TM GATE TRIG_OBS

* DECISION
xdetector VDD5 VSS DETN SET GSB HON rc_detector
xlatch VDD5 VSS DETN SET DIS HOLD trigger_latch
xtimer VDD5 VSS HOLD SD HON hold_timer
xdriver VDD5 VSS SET GATE GSB DIS HON SD clamp_driver

* TEST AND OBSERVE
xobserve VDD5 VSS VDD18 DETN DET TRIG_OBS observe
xtest VDD5 VSS VDD18 TM DET DIS tm_input

* Estimated routing until the core is drawn. The subcircuit lives in its own
* file, which only the schematic view includes.
xwires VSS DETN SET GATE GSB DIS DET HOLD SD HON trigger_core_wires

.ends trigger_core

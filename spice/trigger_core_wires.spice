.subckt trigger_core_wires VSS DETN SET GATE GSB DIS DET
cdetn DETN VSS 15f  ; detector to INV1 and its replica
cset SET VSS 20f
cgate GATE VSS 100f ; core edge to the array's gate line
cgsb GSB VSS 10f
cdis DIS VSS 30f    ; reaches latch, driver and qualifier
cdet DET VSS 15f
.ends trigger_core_wires

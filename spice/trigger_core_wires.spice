.subckt trigger_core_wires VSS DETN SET GATE GSB DIS DET HOLD SD HON
cdetn DETN VSS 15f  ; detector to INV1 and its replica
cset SET VSS 20f
cgate GATE VSS 100f ; core edge to the array's gate line
cgsb GSB VSS 10f
cdis DIS VSS 30f    ; reaches latch, driver and qualifier
cdet DET VSS 15f
chold HOLD VSS 15f
csd SD VSS 15f
chon HON VSS 30f   ; driver, bypass and gate sense
.ends trigger_core_wires

Hold timer and driver started by a short decision on a collapsing rail

* The rail comes up to idle_v (5.5 V) and settles. A zap then lifts it to 7 V in
* 2 ns, the latch decides for pulse_ns (SET high, HOLD low), and the rail
* collapses to floor_v within 5 ns as the clamp conducts: 3 V on a stiff
* supply, 1 V on a current-limited one. The array is the driver's load.
.include $ROOT/build/xschem/hold_timer.spice
.include $ROOT/build/xschem/clamp_driver.spice

.param pulse_ns=1 floor_v=3 idle_v=5.5
.param start=6u

vvdd5 supply 0 pwl(0 0 5u {idle_v} {start} {idle_v} {start + 2n} 7 {start + 3n} 7 {start + 8n} {floor_v})
rvdd5 supply vdd5 0.1

* DECISION
* INV1 and INV2 swing between VSS and the collapsing rail, so the pulse is
* scaled by VDD5 and fed through about their output resistance.
vdecide decide 0 pwl(0 0 {start + 2n} 0 {start + 2.1n} 1 {start + 2.1n + pulse_ns * 1n} 1 {start + 2.2n + pulse_ns * 1n} 0)
bset set_drive 0 v = v(vdd5) * v(decide)
rset set_drive set 1k
bhold hold_drive 0 v = v(vdd5) * (1 - v(decide))
rhold hold_drive hold 1k
vdis dis_source 0 0
rdis dis_source dis 1k

xtimer vdd5 0 hold sd hon hold_timer
xdriver vdd5 0 set gate gsb dis hon sd clamp_driver
xarray vdd5 0 gate clamp_array

.save v(vdd5) v(sd) v(hon) v(gate) v(xtimer.ts)

* Gear integration: under the trapezoidal rule the timer's EN, a node of a
* few femtofarads with no wire load in this deck, rang on the 2 ns rail step
* at ff and 105 C until the time step collapsed.
.options method=gear

.control
set num_threads=1
set filetype=ascii
tran 2n 10u 5.9u
write hold.raw
.endc

.end

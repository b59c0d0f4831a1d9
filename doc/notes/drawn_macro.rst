Drawing the arrays and the macro
================================

The clamp array, the TM pad's primary (tm_clamp, the same unit script with
16 units in one row) and the pad cell tm_pad were drawn and joined with the
trigger core into one macro. These are the failures met on the way, each
with its cause and fix.

Bench time with wire resistance
-------------------------------

With the array extracted with its wire resistance (parasitics "rc"), Magic
gives about 12500 resistor pieces for its buses and a 200 ns TLP at tt took
332 s against 20 s with capacitance alone (``signoff sim`` of tlp, tt, 27 C).
ngspice's KLU solver brought it to 55 s standing alone and 98 s beside other
runs, with the same figures to five digits. A tm run (41 us) then took about
2 minutes and a tm_zap run with both arrays so extracted 6 minutes, so the
IP's configuration with its 30-sample rows would take well over an hour of
CI on 8 cores. The IP's configuration therefore extracts the arrays with
capacitance alone and puts each array's buses in front of it as two lumped
resistors (spice/array_buses.spice), sized from the difference that the
wire resistance made on one zap of each array:

- clamp_array: 1 A TLP at tt and 27 C, 3.994 V with wire resistance and
  3.759 V without, at 1.06 A, so 0.22 ohm (0.11 ohm each side).
- tm_clamp: positive 2 kV zap from TM to VSS at tt and 105 C, 6.723 V with
  wire resistance and 6.293 V without, near 1.33 A, so 0.32 ohm.

The array's own configuration and the macro's run with wire resistance, so
the drawn buses are still judged there. The pending list keeps this as a
'tool:' row.

Device currents of a drawn array
--------------------------------

The benches' clamp current was the sum of each array unit's BSIM4 currents,
probed by the schematic's instance names. Magic numbers the fingers of a
drawn array X0 to X207 in an order that changes from one layout to the next,
and names the drain of half of them on the VSS side. The saves are now
written from the extracted netlist at build time (benches/array_probes.py),
and a script that every deck sources after its transient adds the currents
into array_channel, array_current and tm_channel and drops the 544 device
vectors, which would otherwise make the raw files several times larger.
ngspice reports id and isub as positive for a finger named the other way
round, so the sums need no orientation. GIDL and junction leakage are left
out of array_current, since the whole IP leaks 0.71 uA at ff_hot and the
figures that use it judge 1 mA or more.

Extraction against the wired schematic
--------------------------------------

``signoff extract`` of the array against the view with estimated feeds (each
unit on its own drain, gate and source nodes) failed the match, 1 device
against 26, since the drawn units share their nets. The IP's configuration
gives the arrays their LVS view (units on the ports), and the estimated
feeds are kept only for core_delay, where the array stays schematic.

Vias in the macro
-----------------

- Magic refused a via4 on the metal4 over CTM's plate ("can't overlap those
  layers"), because that metal4 belongs to the MIM's own contact in
  tm_input. TMI now lands on the metal4 strap that drops CTM's plate onto
  the TM stub, widened in the macro.
- The first macro passed DRC but failed LVS with the core's GATE, TMI,
  VDD18 and TRIG_OBS open. Magic writes no via4 cut into an area smaller
  than about 1.5 um a side, and a 0.8 um via4 drawn at the cut's own size
  left the metals unjoined without a DRC error. Every via4 is now drawn
  nearly as large as its pads, and the vias are painted after all the metal.
- The first VDD18 stack landed on observe's DETN stub, next to its VDD18
  stub, and LVS showed VDD18 joined to DETN. The stack moved to the VDD18
  stub at x 117.8 um.
- A FIXED_BBOX property meant to set the LEF's size was read in another unit
  and wrote a 2.6 mm outline into the GDS. It was taken out; the macro's
  shapes reach its edges, so the LEF's size is its bounding box.

Negative zap on TM
------------------

A negative 2 kV zap from TM to VSS reached -2.86 to -3.01 V with the primary
from schematic, against -2.5 V: the units' drain junctions and their
channels, with GTM dragged below VSS, carry it. A pw2nd_05v5 diode from VSS
to TM (100 um2) gave -1.0 V but made hbm8k and hbm8k_vdd18 stop with a time
step too small at that node (tt and ff_hot, also with pd2nw_05v5 and the
_esd variant), so it was taken out. With tm_clamp drawn, its extracted
junctions (the drawn drain and source areas and perimeters) hold the zap to
-1.49 to -1.67 V at every corner and both temperature ends in the IP's
configuration, where the arrays run with capacitance and their lumped buses.
Extracted with wire resistance, the same zap reached -4.57 V at tt and
-40 C (one ``signoff sim`` run). That difference is not explained yet and
stays in signoff/pending.

Release on a weak supply
========================

A supply limited to a few milliamperes into 1 nF fires the clamp like a fast
ramp, and the clamp then holds VDD5 near 1 V. The sweep of current-limited
supplies (``make transistor-sweeps``, extracted core) found the signed-off IP
releasing 10 mA into 1 nF at 6.46 us (tt), 11.57 us (ss_cold) and 5.63 us
(ff_hot), and 3 mA at 37.7 us at ss_cold.

Cause: after the latch resets, the gate floats at the rail (0.8 to 1.1 V),
where the array sinks the whole supply. DRV2's pull-down MN3 is gated by GB,
which is at VDD5, so near 1 V it passes only a subthreshold current, and the
rail cannot rise until the clamp lets go.

Fix:

- RW (two 87 um segments, about 170 kohm) from GATE to VSS discharges the
  gate at about 4 uA from a 0.7 V rail (32 uA at 5.5 V). MN3 is lengthened
  from 5 to 8 um so that the stiff-supply release keeps its pace.
- RG (four segments from VDD5 to GB) pulls GB up at a 1 V rail, where DRV1's
  PMOS are off at -40 C, so MP3 lets go of the gate.
- The bypass flag is held through the gate's fall (MGK, MGF), so DETN follows
  the climb at a 1 to 2 V rail. Without it, 10 mA at ss_cold set the latch six
  times in 20 us.
- MHD in the hold timer is narrow (W 0.42), so that the few tenths of a volt
  that MTS leaks into CT on a 0.7 V rail start no hold.

Bench weak_supply (5.5 V through 1833 or 550 ohm, 3 or 10 mA into a short,
1 nF) releases within 5 us with one set at every corner; the README gives the
figures of the sign-off run.

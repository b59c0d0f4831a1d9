Release on a weak supply
========================

The sweep of current-limited supplies (``make transistor-sweeps``, extracted
core, note on transistor sweeps) misses the 5 us release of the
specification's step row at one point. A supply limited to 10 mA into 1 nF of
decoupling releases at 6.46 us (tt), 11.57 us (ss_cold) and 5.63 us
(ff_hot). 30 mA into 1 nF releases at 4.59 us at ss_cold, just inside. Every
point with 100 mA or more, or with 47 nF or more, releases within 3.4 us.

Cause: the weak supply's edge sets the latch while VDD5 is still near 1 V,
and the clamp holds the rail there. After the latch resets, the gate stays
at the rail (0.8 to 1.1 V), where the array sinks the whole 10 mA. DRV2's
pull-down MN3 (0.42/5 um) is gated by GB, which is at VDD5, so with about
1 V on its gate it passes only a subthreshold current, and the gate falls
over microseconds. The rail cannot rise until the clamp lets go.

Fix: none in this revision. No row of the specification covers a supply this
weak (the step row is a 10 ohm source, and the own row limited_release, 100 mA
into 47 nF, releases in 3.26 to 3.35 us). A pull-down that works from a 1 V
rail would close it, for example a second, short-channel NMOS on GATE gated
by GB through the bypass's timing, sized so that it does not shorten the
release on a stiff 5.5 V supply. Until then the datasheet lists the case
among the known limits.

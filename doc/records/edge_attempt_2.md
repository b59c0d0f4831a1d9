# Powered-rail edge, attempt 2: partial drive with INV2 at 0.42/4 um

Design: partial drive kept, INV2 at 0.42/4 um so that the latch decides
first, hold timer added.

Run: powered_zap, schematic leaf cells, tt, ss_cold and ff_hot; latch
bench for the set lag and hysteresis.

Figures: edge peak 6.90 V (ff_hot), 7.17 V (tt), 7.39 V (ss_cold).

Why it was left: the set lag fell to 0.96 V at ff_hot and 5.5 V, so a
1.0 V glitch set the latch, and the hysteresis at 5.5 V fell to 0.06 to
0.10 V (note on the latch decision).

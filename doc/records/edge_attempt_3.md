# Powered-rail edge, attempt 3: decision before drive (the design)

Design: INV2 at 8/4 um, DRV1 enabled by SD, so the gate moves only once the
latch has decided; later the hold timer that completes its own start.

Runs and figures, extracted core, rows powered_zap_edge and
powered_zap_long_edge of `signoff run signoff/vdd5_clamp.toml`:

| Revision | powered_zap_edge | powered_zap_long_edge |
|---|---|---|
| first hold timer | 7.84 (ff_hot) to 8.18 V (ss_cold, -40 C) | 7.97 to 8.21 V |
| hold timer that completes its own start | 7.98 (ff_hot) to 8.00 V (tt) | 7.98 to 8.00 V |

Why it stays: the bound. The latch may not commit before VDD5 is 1.0 V
above its supply (a 1.0 V glitch must not set it), and the drive takes at
least the trigger delay (0.75 ns), so the edge needs 5.5 + 1.0 + 0.9 V/ns x
0.75 ns = 7.2 V even with an instant decision (note on the powered-rail
edge). Every other row holds with this design.

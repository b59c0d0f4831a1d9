# Powered-rail edge, attempt 1: partial drive

Design: the first cut of the powered-rail repair, DRV1 tripping below INV2,
so the gate moves before the latch decides.

Run: powered_zap (1 A line, 57 V behind 50 ohm, 10 ns rise, onto 5.5 V
through 10 ohm), extracted core, `signoff sim signoff/vdd5_clamp.toml
powered_zap`.

Figures: edge peak 7.8 V at tt, 8.7 V at ff and -40 C.

Why it was left: the latch never decided, the bypass collapsed the lag and
the clamp gave up in the flat top (note on the powered-rail hold).

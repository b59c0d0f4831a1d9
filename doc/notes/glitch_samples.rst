Glitch rows not judged over mismatch
====================================

The first glitch bench printed only latch_set and settle_ns. Both were 0 in
all 30 mismatch samples, and signoff refused to judge the rows, because
nothing showed that mismatch acted.

Cause: a working design gives the same count in every sample.

Fix: the bench also prints set_peak_v, the highest SET voltage after the
step. It varies by about 0.4 mV over the 30 samples at each corner (0.067 V
at tt), which shows the draws act, and the rows are judged.

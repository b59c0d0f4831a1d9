Disable set without TM
======================

The first cut's test-mode disable could set itself with TM low. Runs of the
schematic at ff_hot (``signoff sim signoff/vdd5_clamp.toml BENCH --corner
ff_hot``) showed it three ways:

- fast_ramp (VDD5 0 to 5.5 V in 50 ns, VDD18 up, TM floating): DIS reached
  5.5 V and the clamp conducted for 64 ns against 300 ns.
- hbm8k (8 kV, VDD18 floating): DIS reached 12.4 V, GATE fell mid-zap and
  VDD5 climbed to 13.5 V after 200 ns.
- hbm8k_vdd18 and tlp_vdd18 (VDD18 up, VDD5 unpowered): DIS reached 13.2 and
  11.6 V, and the 1 A TLP peaked at 13.1 V.

Cause: a floating TM carries a fifth of every VDD5 swing through its pad (2 pF
to VSS, 0.5 pF to VDD5), 0.86 V on the 50 ns ramp and up to 2.7 V on the 8 kV
zap. The TM device turned on near 0.6 V, pulled NTM down and raised DIS. The
hold branch (DIS and DET) then went straight to VSS, so it latched the disable
even with VDD18 down, where NTM's 0.2 pF bootstrap let NTM fall 0.8 V behind
VDD5.

Fix, in tm_input:

- CTM, 2 pF from TM to VSS, cuts the pad's share of the swing to about 1/9
  (1.17 V at a 10.1 V zap, hbm8k_vdd18 at ff_hot).
- MS1 and MS2, two diode-connected NMOS powered from TM itself, drive the TM
  device's gate (TG), so the TM branch turns on only above about 2.5 V of TM
  at ff_hot and 3.35 V at ss_cold (DC sweep of the branch alone, VDD5 at
  5.5 and 4.5 V). The tester's TM at the VDD5 level still turns it on hard.
- The hold branch returns through the VDD18 device MT2, so no path sets or
  holds the disable with VDD18 down.
- CB is 0.5 pF and MNI 4 um, so NTM lags a 10 V zap by at most 0.4 V and DIS
  holds low against coupling.

After the fix the same runs give DIS peaks of 0.14 to 0.25 V, an on-time of
1309 ns on fast_ramp, and 5.18 V of late VDD5 on hbm8k at ff_hot. The rows
fast_ramp_*, hbm8k_*, hbm8k_vdd18_*, tlp_vdd18_* and *_dis hold these cases.

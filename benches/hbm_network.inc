* HBM NETWORK
* A step of hbm_volts behind the uncharged 100 pF stands in for the charged
* capacitor, and keeps every node at 0 V for the operating point. The 7.5 uH
* keeps the current near zero during the 1 ns edge.
vhbm charge 0 pwl(0 0 1n {hbm_volts})
chbm charge hbm1 100p
rhbm hbm1 hbm2 1.5k
lhbm hbm2 VDD5 7.5u

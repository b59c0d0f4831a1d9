* VDD18 at the corner's supply behind 1 ohm, TM floating on its pad
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source VDD18 1
ctm TM 0 2p
ctmvdd5 TM VDD5 0.5p
rtm TM 0 1g

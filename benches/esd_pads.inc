* Unpowered chip: VDD18 floats on 100 pF, TM floats on its pad. The 1 Gohm
* paths only give the operating point a reference.
cvdd18 VDD18 0 100p
rvdd18 VDD18 0 1g
ctm TM 0 2p
ctmvdd5 TM VDD5 0.5p
rtm TM 0 1g

No model for a 40 um gate
=========================

The first cut of the bypass delay used one 0.42/40 um PMOS as the weak
pull-up of GSB. ngspice stopped with "could not find a valid modelname".

Cause: the kit bins nfet_g5v0d10v5 and pfet_g5v0d10v5 up to L = 20 um only.

Fix: weak devices are stacks of 20 um devices (MGP1 to MGP4 in
clamp_driver), and no device in the project is longer than 20 um.

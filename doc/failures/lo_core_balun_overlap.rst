==============================================
Balun resistors drawn over the tail transistor
==============================================

The first lo_balun cell put RKN and RKP, 57 um long, at 14.5 um from the
axis. The 32-finger tail nmos is 46 um wide, so both resistors crossed it.
The kit's deck gave Cnt, CntB, Act.c, Gat.f and Sal.e errors along the
crossing and LVS found vtail shorted to the substrate (lo_balun alone,
signoff drc and lvs).

Fix: the resistors stand 2.5 um outside the tail device, which is read from
the device's drawn width, and the ground frame moved out with them. A second
run left two M1.b notches where the load resistors' ring straps stopped
0.07 um short of the ring. The guard ring's Metal1 lies between l/2 + 0.91
and l/2 + 1.07 um from the resistor's centre for every rppd of the core, and
the straps now start inside that band.

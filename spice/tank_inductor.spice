* lumped model of the centre-tapped tank inductor, not a PDK device. The spiral
* is placed outside the drawn core, so its R, L and C are ngspice primitives.

.subckt tank_inductor p n ct vss

* half windings
* the halves are left uncoupled, so each side is exactly 1 nH and the pair 2 nH
lp ct tp 1n
ln ct tn 1n

* series loss
* 3.351 ohm sets Q 15 at 8 GHz and 27 C. tc1 is the coefficient of aluminium
* and copper (3.9e-3 /K), which lowers Q to 12.2 at 85 C and raises it to 18.4 at -20 C.
rp tp p 3.351 tc1=3.9e-3
rn tn n 3.351 tc1=3.9e-3

* thermal noise of the winding loss
* ngspice resistors are silent in transient, so each half carries a seeded
* white noise current of 4kT/Rp (Rp = Q w L = 754 ohm at 27 C), drawn every
* 50 ps: 0.47 uA rms over the 10 GHz that the draw rate covers. It is what
* starts the free-running cores. Every draw is a breakpoint, and a 10 ps grid
* cost a fifth of the run time with no change in the locked figures.
inoisep ct tp dc 0 trrandom(2 50p 0 0.469u 0)
inoisen ct tn dc 0 trrandom(2 50p 0 0.469u 0)

* winding capacitance
cp p vss 15f
cn n vss 15f

.ends tank_inductor

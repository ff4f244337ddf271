* Hand-written test models, never a signed-off block: two ideal inverters of
* piecewise-linear transfer. inv_q drives Q from QB and starts to fall at
* {trip_q}; inv_qb drives QB from Q and starts to fall at {trip_qb}; both fall
* from 0.8 V to 0 over 0.1 V. The output resistor, which carries no current at
* DC, lets a nodeset reach the output. The test that uses them sets trip_q and trip_qb.
.subckt inv_q d g s b
B1 n s V = pwl(v(g,s), -10, 0.8, {trip_q}, 0.8, {trip_q + 0.1}, 0, 10, 0)
R1 n d 1k
.ends inv_q

.subckt inv_qb d g s b
B1 n s V = pwl(v(g,s), -10, 0.8, {trip_qb}, 0.8, {trip_qb + 0.1}, 0, 10, 0)
R1 n d 1k
.ends inv_qb

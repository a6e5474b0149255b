* Inductor with a Q of 10 at 28 GHz and little DC resistance

* Its impedance at 28 GHz equals ind_q10's, 2 pi 28 GHz L (0.1 + j), exactly. The loss
* branch r2 || l2 has its corner at 28 GHz, where it adds 0.09 of the series loss and 0.09 of
* the reactance, so l1 carries the remaining 0.91 of L. At DC l2 shorts r2 and only rdc is
* left, dc times ind_q10's resistance. Keep dc at 0.1 for the 28 GHz match. The inductor DC
* bench raises it to 1 for an operating point with ind_q10's DC resistance.
.subckt ind_lowdc a b l=0.65n dc=0.1
.param w0={2*3.14159265*28e9}
L1 a mid {0.91*l}
Rdc mid loss {dc*w0*l/10}
R2 loss b {0.18*w0*l}
L2 loss b {0.18*l}
.ends ind_lowdc

* Inductor with a Q of 10 at 28 GHz

* Series loss is fixed at the 28 GHz value, so Q rises with frequency
.subckt ind_q10 a b l=0.65n
L1 a mid {l}
R1 mid b {2*3.14159265*28e9*l/10}
.ends ind_q10

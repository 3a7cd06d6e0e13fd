* Lumped inductor of Q 10 at 5.9 GHz
* The kit has no inductor model: an ideal L in series with R = 2*pi*5.9 GHz*L/10.
.subckt ind_q10 p m l=1n
lcoil p mid {l}
rloss mid m {2*3.14159265*5.9e9*l/10}
.ends ind_q10

* Behavioural latch for hand-checked constraint searches: while EN is above 0.25 V, m follows D, scaled to
* 1.2 V, through 10 kohm onto 10 fF (a 100 ps time constant), and Q copies m
.subckt stl_blatch D EN Q VDD VSS
Bm VSS m I = (v(EN) > 0.25 ? 1 : 0) * (2.4 * v(D) - v(m)) / 10k
Cm m VSS 10f
Rm m VSS 1e12
Bq Q VSS V = v(m)
.ends

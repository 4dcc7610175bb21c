* ind_q15: lumped inductor with Q = 15 at its block frequency f0
.subckt ind_q15 p n l=70p f0=70g
L1 p mid {l}
R1 mid n {6.283185307*f0*l/15}
.ends ind_q15

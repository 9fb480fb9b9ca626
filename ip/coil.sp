* coil: lumped inductor with Q = 10 at 2.44 GHz, kept outside the drawn core
.subckt coil a b l=1n
L1 a mid {l}
* series loss sets Q = wL/R = 10 at the band centre
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil

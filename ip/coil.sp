* coil: lumped inductor with Q = 10 at 2.44 GHz, kept outside the drawn core
.subckt coil a b l=1n
L1 a mid {l}
* series loss sets Q = wL/R = 10 at the band centre
R1 mid b {2*3.14159265*2.44e9*l/10}
.ends coil

* the IP's three coils with the wire loads outside the drawn core, for the IP and its model alike
.subckt lna_coils gin g s tap out vdd vss
* Lg puts the input's S11 minimum 2 % above the midpoint of the ss_cold and ff minima on the
* extracted core (make wide), because ss_cold's real part of 35 ohm leaves it the least room
XLG gin g coil l=7.30n
* Ls of 0.39 nH in two parts. The npn pair returns to the tap, 40 % of Ls below s, where the
* model's sweep of the tap put both IM3 sidebands within 1 dB of each other.
XLS s tap coil l=0.156n
XLSA tap vss coil l=0.234n
XLD vdd out coil l=2n

* wire loads on the core's ports, estimates of the wires to the coils and the tank
CWG g vss 15f
CWS s vss 15f
CWT tap vss 15f
CWO out vss 20f
.ends lna_coils

* arete_lna: the whole IP, coils and wire loads included
.subckt arete_lna rfin rfout t0 t1 t2 t3 lin_en vdd vss

XMATCH rfin gin out rfout vdd vss lna_match
XCORE g s casc out ilna vdd vss lna_core
XPAIR g s casc ibias vss npn_pair
XDAC idac t0 t1 t2 t3 lin_en ibias vdd vss trim_dac
XREF ilna idac vdd vss bias_ref

* coils
XLG gin g coil l=7.93n
XLS s vss coil l=0.39n
XLD vdd out coil l=2n

* wire loads, estimates until the core is drawn
CWG g vss 15f
CWS s vss 15f
CWC casc vss 10f
CWO out vss 20f
CWB ibias vss 5f
.ends arete_lna

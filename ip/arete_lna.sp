* arete_lna: the whole IP, coils and the wire loads outside the drawn core included
.subckt arete_lna rfin rfout t0 t1 t2 t3 lin_en en vdd vss

XMATCH rfin gin out rfout vdd vss lna_match
XCORE g s tap out ilna idac t0 t1 t2 t3 lin_en vdd vss active_core
XREF ilna idac en vdd vss bias_ref

XCOILS gin g s tap out vdd vss lna_coils
.ends arete_lna

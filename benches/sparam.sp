sparam: two-port S-parameters of the IP alone between 50 ohm ports, codes 0 and 15
.include ../ip/active_core.sp
.include ../ip/bias_ref.sp
.include ../ip/lna_match.sp
.include ../ip/coil.sp
.include ../ip/arete_lna.sp

Vdd vdd 0 {vdd}
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 0
Vt3 t3s 0 0
Ven ens 0 {vdd}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Ren ens lin_en 1k

* en high through its pin resistor
Renable vdd en 1k
XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)

* code 0
sp dec 40 0.1e9 10e9
wrdata sparam_code0.txt S_1_1 S_2_1 S_1_2 S_2_2

* code 15
setplot op1
alter Vt0 dc = supply
alter Vt1 dc = supply
alter Vt2 dc = supply
alter Vt3 dc = supply
op
sp dec 40 0.1e9 10e9
wrdata sparam_code15.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end

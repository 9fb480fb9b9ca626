ac: gain from the source EMF to the mixer gate and input reflection, codes 0 and 15
.include ../ip/active_core.sp
.include ../ip/bias_ref.sp
.include ../ip/lna_match.sp
.include ../ip/coil.sp
.include ../ip/arete_lna.sp
.include mixer_load.sp

Vdd vdd 0 {vdd}
Vemf emf 0 dc 0 ac 1
Rsrc emf rfin 50

* trim pins through 1 kohm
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
XMIX rfout vdd 0 mixer_load

* the band by default, design/wide.toml widens it
.param fstart=2.40e9 fstop=2.48e9 fpoints=17
.csparam fstart={fstart} fstop={fstop} fpoints={fpoints}

.control
save v(vdd) v(rfin) v(rfout) i(Vemf)
set wr_singlescale
set wr_vecnames

* code 0
op
let supply = v(vdd)
ac lin $&fpoints $&fstart $&fstop
let gain = v(rfout)
let zin = -v(rfin)/i(Vemf)
wrdata ac_code0.txt gain zin

* code 15
setplot op1
alter Vt0 dc = supply
alter Vt1 dc = supply
alter Vt2 dc = supply
alter Vt3 dc = supply
op
ac lin $&fpoints $&fstart $&fstop
let gain = v(rfout)
let zin = -v(rfin)/i(Vemf)
wrdata ac_code15.txt gain zin
.endc
.end

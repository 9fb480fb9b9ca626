noise_shares: each part's share of the noise factor at 2.44 GHz, codes 0 and 15, schematic only
.include ../ip/active_core.sp
.include ../ip/bias_ref.sp
.include ../ip/lna_match.sp
.include ../ip/coil.sp
.include ../ip/arete_lna.sp
.include mixer_load.sp

Vdd vdd 0 {vdd}
Vemf emf 0 dc 0 ac 1
* source resistor at the standard 290 K
Rsrc emf rfin 50 temp=16.85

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

.control
op
let supply = v(vdd)
set high = "$&supply"

* codes 0 and 15
foreach level 0 $high
  alter Vt0 dc = $level
  alter Vt1 dc = $level
  alter Vt2 dc = $level
  alter Vt3 dc = $level
  noise v(rfout) Vemf lin 1 2.44e9 2.44e9 1
  let source = onoise_rsrc^2
  let nf_db = 10*log10(onoise_spectrum^2/source)
  let f_coils = (onoise_r.xip.xcoils.xlg.r1^2 + onoise_r.xip.xcoils.xls.r1^2 + onoise_r.xip.xcoils.xld.r1^2)/source
  let f_m1 = (onoise_n.xip.xcore.xcore.xm1.nsg13_lv_nmos_idid^2 + onoise_n.xip.xcore.xcore.xm1.nsg13_lv_nmos_igig^2 + onoise_n.xip.xcore.xcore.xm1.nsg13_lv_nmos_rgate^2 + onoise_n.xip.xcore.xcore.xm1.nsg13_lv_nmos_flicker^2)/source
  let f_pair = (onoise_q.xip.xcore.xpair.xqa1.qnpn13g2^2 + onoise_q.xip.xcore.xpair.xqa2.qnpn13g2^2 + onoise_q.xip.xcore.xpair.xqb.qnpn13g2^2 + onoise_n.xip.xcore.xpair.xrbb.nr1^2)/source
  let f_bias = onoise_n.xip.xcore.xcore.xrb.nr1^2/source
  let f_load = (onoise_n.xip.xmatch.xrq.nr1^2 + onoise_n.xip.xcore.xcore.xm2.nsg13_lv_nmos_idid^2)/source
  echo "nf_db = $&nf_db"
  echo "f_coils = $&f_coils"
  echo "f_m1 = $&f_m1"
  echo "f_pair = $&f_pair"
  echo "f_bias = $&f_bias"
  echo "f_load = $&f_load"
end
.endc
.end

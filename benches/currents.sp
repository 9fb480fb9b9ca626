currents: M1's current and the bias nodes after power-up at code 15, schematic only
.include ../ip/active_core.sp
.include ../ip/bias_ref.sp
.include ../ip/lna_match.sp
.include ../ip/coil.sp
.include ../ip/arete_lna.sp
.include mixer_load.sp

* supply ramp of 100 ns, the trim pins follow it through 1 kohm
Vdd vdd 0 pwl(0 0 100n {vdd})
Vemf emf 0 dc 0
Rsrc emf rfin 50
Rt0 vdd t0 1k
Rt1 vdd t1 1k
Rt2 vdd t2 1k
Rt3 vdd t3 1k
Ren vdd lin_en 1k

* en high through its pin resistor
Renable vdd en 1k
XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna
* the mixer has its own supply, so its current stays out of the figure
Vmix vmix 0 {vdd}
XMIX rfout vmix 0 mixer_load

.control
save v(vdd) i(Vdd) @n.xip.xcore.xcore.xm1.nsg13_lv_nmos[ids] @q.xip.xcore.xpair.xqa1.qnpn13g2[ic] @q.xip.xcore.xpair.xqa2.qnpn13g2[ic] v(xip.xcore.ibias) v(xip.ilna)
tran 1n 2u 0 1n uic
meas tran i_m1 avg @n.xip.xcore.xcore.xm1.nsg13_lv_nmos[ids] from=1.8u to=2u
meas tran i_qa1 avg @q.xip.xcore.xpair.xqa1.qnpn13g2[ic] from=1.8u to=2u
meas tran i_qa2 avg @q.xip.xcore.xpair.xqa2.qnpn13g2[ic] from=1.8u to=2u
meas tran v_ilna avg v(xip.ilna) from=1.8u to=2u
meas tran v_ibias avg v(xip.xcore.ibias) from=1.8u to=2u
let i_m1_ma = 1e3*i_m1
let i_qa_ua = 1e6*(i_qa1 + i_qa2)
echo "i_m1_ma = $&i_m1_ma"
echo "i_qa_ua = $&i_qa_ua"
echo "v_ilna = $&v_ilna"
echo "v_ibias = $&v_ibias"
.endc
.end

power: supply power after power-up at code 15, pair on and pair off, no signal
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
* lin_en follows the supply, or stays low for the pair-off run
Vpair pair 0 1
Blin lin_drive 0 v=v(vdd)*v(pair)
Rlin lin_drive lin_en 1k

* en high through its pin resistor
Renable vdd en 1k
XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna
* the mixer has its own supply, so its current stays out of the figure
Vmix vmix 0 {vdd}
XMIX rfout vmix 0 mixer_load

.control
save v(vdd) i(Vdd) v(xip.ilna)
tran 1n 2u 0 1n uic
meas tran supply_a avg i(Vdd) from=1.8u to=2u
meas tran v_ilna avg v(xip.ilna) from=1.8u to=2u
let supply_mw = -1e3*supply_a*v(vdd)[length(v(vdd))-1]
echo "supply_mw = $&supply_mw"
echo "v_ilna = $&v_ilna"

* pair off, for the modes table
alter vpair dc = 0
tran 1n 2u 0 1n uic
meas tran pair_off_a avg i(Vdd) from=1.8u to=2u
let supply_ma = -1e3*tran1.supply_a
let pair_off_ma = -1e3*pair_off_a
echo "supply_ma = $&supply_ma"
echo "pair_off_ma = $&pair_off_ma"
.endc
.end

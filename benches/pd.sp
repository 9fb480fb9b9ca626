pd: supply current in power-down, en low, every node settled
.include ../ip/active_core.sp
.include ../ip/bias_ref.sp
.include ../ip/lna_match.sp
.include ../ip/coil.sp
.include ../ip/arete_lna.sp
.include mixer_load.sp

* the supply is up and en is low from the start, trim pins at code 15 with the pair on
Vdd vdd 0 {vdd}
Vemf emf 0 dc 0
Rsrc emf rfin 50
Rt0 vdd t0 1k
Rt1 vdd t1 1k
Rt2 vdd t2 1k
Rt3 vdd t3 1k
Rlin vdd lin_en 1k
Renable 0 en 1k

XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna
* the mixer has its own supply, so its current stays out of the figure
Vmix vmix 0 {vdd}
XMIX rfout vmix 0 mixer_load

.control
set num_threads=1
save i(Vdd) v(xip.ilna) v(xip.g)

* The operating point is the power-down state, and the transient checks that it holds:
* a node still charging shows as a difference between the last two windows.
tran 100n 100u
let npt = length(time)
let tend = time[npt - 1]
meas tran early avg i(Vdd) from=60u to=80u
meas tran late avg i(Vdd) from=80u to=100u
meas tran g_end find v(xip.g) at=100u
meas tran ilna_end find v(xip.ilna) at=100u
let supply_ua = -1e6*late
let drift = abs(late - early)/abs(late)
if tend < 99.9e-6
  echo "Error: the transient stopped at $&tend s"
else
  if drift > 0.01
    echo "Error: supply current still moving, $&drift between the last two windows"
  else
    echo "supply_ua = $&supply_ua"
    let g_mv = 1e3*g_end
    let ilna_mv = 1e3*ilna_end
    echo "g_mv = $&g_mv"
    echo "ilna_mv = $&ilna_mv"
  end
end
.endc
.end

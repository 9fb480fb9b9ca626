* active_core: the drawn core, LNA devices, npn pair and trim DAC with the wires that join them
.include lna_core.sp
.include npn_pair.sp
.include trim_dac.sp

.subckt active_core g s tap out ilna idac t0 t1 t2 t3 lin_en vdd vss
XCORE g s casc out ilna vdd vss lna_core
XPAIR g tap casc ibias vss npn_pair
XDAC idac t0 t1 t2 t3 lin_en ibias vdd vss trim_dac
.ends active_core

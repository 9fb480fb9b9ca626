noise: noise figure at 2.44 GHz and over 1 to 4 GHz with the source at 290 K, codes 0 and 15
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
set wr_singlescale
set wr_vecnames

* codes 0 and 15
foreach level 0 $high
  alter Vt0 dc = $level
  alter Vt1 dc = $level
  alter Vt2 dc = $level
  alter Vt3 dc = $level
  noise v(rfout) Vemf lin 1 2.44e9 2.44e9 1
  * total output noise against the source's share alone; the extracted core renames its devices
  let nf_db = 10*log10(onoise_spectrum^2/onoise_rsrc^2)
  echo "nf_db = $&nf_db"

  * 1 to 4 GHz for the datasheet's plot
  * A swept noise run ends on its integrated-noise plot, so the spectra are one plot back.
  noise v(rfout) Vemf lin 151 1e9 4e9 1
  setplot previous
  let nf = 10*log10(onoise_spectrum^2/onoise_rsrc^2)
  let code = 15*($level gt 0)
  wrdata noise_code{$&code}.txt nf
end
.endc
.end

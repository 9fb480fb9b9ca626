turn_on: from en rising to the gain within 0.5 dB of its final value, supply up, reset code, -30 dBm tone
.include ../ip/active_core.sp
.include ../ip/bias_ref.sp
.include ../ip/lna_match.sp
.include ../ip/coil.sp
.include ../ip/arete_lna.sp
.include mixer_load.sp

* -30 dBm available from 50 ohm is 20 mV of EMF
.param tone=20m

* trap without gear's damping. Each window is read against the final window of the same run, so
* the default truncation error serves: with a continuous tone at ss_hot it read the same turn-on as
* the function bench's trtol=1 (615.57 ns), though the gain itself read 0.06 dB lower.
.options method=trap

* The supply is up and the operating point is the power-down state, as when the radio's
* sequencer raises en at 30 ns. A tone through the whole record would cost a two-tone's time per
* nanosecond, so the tone comes in bursts of 22 ns: one before en, then every 100 ns from 300 ns
* up to 1.05 us, and again at 1.6 and 1.7 us, when QA's bias has nearly settled (within 1 % by
* 1.4 to 2.0 us at the five corners) and the gain may move by 0.05 dB at most. With bursts every 100 ns
* from the start, ff_cold, the fastest corner, was still more than 0.5 dB off at 200 ns (the
* clean-clone run of commit d535733). Each window is 30 periods from 8 ns into a burst, when the tanks have rung up (time
* constants of 2Q/w, 1.3 ns at the coils' Q of 10).
Vdd vdd 0 {vdd}
Vburst burst 0 pulse(0 1 0 0.5n 0.5n 21n 100n)
Vspan span 0 pwl(0 1 50n 1 50.01n 0 250n 0 250.01n 1 1.05u 1 1.0501u 0 1.55u 0 1.5501u 1)
Bemf emf 0 v={tone}*sin(2*3.14159265358979*2.44e9*time)*v(burst)*v(span)
Rsrc emf rfin 50

* en from the sequencer, raised at 30 ns with a 100 ps edge through 1 kohm
Venable enable 0 pwl(0 0 30n 0 30.1n {vdd})
Renable enable en 1k

* trim pins at the register's reset word 1_1000 (code 8, pair on), each through 1 kohm
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 0 t2 1k
Rt3 vdd t3 1k
Rlin vdd lin_en 1k

XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna
XMIX rfout vdd 0 mixer_load

* quadrature products for a single-bin DFT of the output at 2.44 GHz
Bre re 0 v=v(rfout)*cos(2*3.14159265358979*2.44e9*time)
Bim im 0 v=v(rfout)*sin(2*3.14159265358979*2.44e9*time)

.control
set num_threads=1
save v(rfout) v(re) v(im)
tran 1n 1.73u
let npt = length(time)
let tend = time[npt - 1]
if tend < 1.7299e-6
  echo "Error: the transient stopped at $&tend s"
end

* the gain in the window of the burst that starts at t0
let window = 30/2.44e9
let t0 = 1.7e-6
let start = t0 + 8e-9
let stop = start + window
meas tran fin_re integ v(re) from=$&start to=$&stop
meas tran fin_im integ v(im) from=$&start to=$&stop
let gain_db = 20*log10(2*sqrt(fin_re^2 + fin_im^2)/window/20m)

* the final gain must be at rest: the burst 100 ns earlier within 0.05 dB of it
let t0 = 1.6e-6
let start = t0 + 8e-9
let stop = start + window
meas tran ear_re integ v(re) from=$&start to=$&stop
meas tran ear_im integ v(im) from=$&start to=$&stop
let drift_db = abs(20*log10(2*sqrt(ear_re^2 + ear_im^2)/window/20m) - gain_db)

* Back from the burst at 1 us to the one at 300 ns, then the one before en: turn-on ends with the
* window after the last one more than 0.5 dB from the final gain, so the figure is an upper
* bound, at most 100 ns above the crossing (290 ns where the gain is within 0.5 dB at 300 ns).
* Past 1 us it is read at the window of 1.6 us, which fails the row.
let k = 10
let after = 1.6e-6 + 8e-9 + window
let turn_on_ns = 0
let found = 0
while (found eq 0) and (k ge 0)
  let start = k*100e-9 + 8e-9
  let stop = start + window
  meas tran win_re integ v(re) from=$&start to=$&stop
  meas tran win_im integ v(im) from=$&start to=$&stop
  let win_gain = 20*log10(2*sqrt(win_re^2 + win_im^2)/window/20m)
  if abs(win_gain - gain_db) > 0.5
    let found = 1
    let turn_on_ns = 1e9*(after - 30e-9)
  end
  let after = stop
  let k = k - 1
  if k eq 2
    let k = 0
  end
end

echo "gain_db = $&gain_db"
echo "drift_db = $&drift_db"
if drift_db > 0.05
  echo "Error: the gain still moves $&drift_db dB between 1.6 and 1.7 us, so it has no final value"
else
  if found eq 0
    echo "Error: the gain never read more than 0.5 dB from its final value, so en did not switch it"
  else
    echo "turn_on_ns = $&turn_on_ns"
  end
end
.endc
.end

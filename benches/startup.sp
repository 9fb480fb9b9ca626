* startup: bias reference power-up on 100 ns and 1 ms supply ramps and from en, LNA and DAC outputs
.include ../ip/bias_ref.sp
.include ../ip/active_core.sp

* supply ramp
* Vramp runs from 0 to 1 and Esup scales it to vdd. Its dc value of 1 gives op the full supply.
Vramp ramp 0 dc 1 pwl(0 0 100n 1)
Esup vdd 0 ramp 0 {vdd}

* en through 1 kohm with 100 ps edges, following the supply while the ramps run
Venable enable 0 pwl(0 1 1 1)
Benable en_drive 0 v=v(vdd)*v(enable)
Renable en_drive en 1k

* reference, currents sensed on the way to MB and the DAC
XREF ilna_ref idac_ref en vdd 0 bias_ref
Vsense ilna_ref ilna 0
Vsensedac idac_ref idac 0

* The drawn core as in the IP, source to ground, DAC at the reset code 1_1000 through 1 kohm.
* Only QA's and QB's emitters return to the tap, so Vtap reads the pair's bias.
XCORE g 0 tap out ilna idac t0 t1 t2 t3 lin_en vdd 0 active_core
Vtap tap 0 0
* the output tank's DC path, 7 ohm
XLOAD out vdd 0 rsil w=10u l=10u
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 0 t2 1k
Rt3 vdd t3 1k
Rlin vdd lin_en 1k

* The zero-current state: nbias held at 0 V. Both ramps start from all nodes at zero, so the
* hold changes nothing there, and the last transient computes its operating point under it.
.ic v(xref.nbias)=0

.control
set num_threads=1
save vsense#branch vsensedac#branch vtap#branch

* on-state reference
op
let ion = i(vsense)
let idacon = -i(vsensedac)
let itapon = i(vtap)

* 100 ns ramp, 20 us settle
tran 10n 20.1u 0 50n uic
let npt = length(time)
let tend = time[npt - 1]
let ifast = i(vsense)[npt - 1]
let idacfast = -i(vsensedac)[npt - 1]

* 1 ms ramp, 20 us settle
alter @vramp[pwl] = [ 0 0 1m 1 ]
tran 1u 1.02m 0 2u uic
let npt = length(time)
let tend_slow = time[npt - 1]
let islow = i(vsense)[npt - 1]
let idacslow = -i(vsensedac)[npt - 1]

* from en, supply up
* The operating point is the power-down state and en rises at 100 ns. ilna's current and the
* pair's bias are timed to within 1 % of the on state. The turn_on row reads the gain in the
* function bench, so these two times are printed for the datasheet only.
alter @vramp[pwl] = [ 0 1 1 1 ]
alter @venable[pwl] = [ 0 0 100n 0 100.1n 1 ]
tran 1n 3u 0 2n
let npt = length(time)
let tend_en = time[npt - 1]
let ilna_en = i(vsense)[npt - 1]
let ilna_off = abs(i(vsense) / op1.ion - 1) gt 0.01
let pair_off = abs(i(vtap) / op1.itapon - 1) gt 0.01
let turn_on = vecmax(time * ilna_off)
let turn_on_pair = vecmax(time * pair_off)
alter @venable[pwl] = [ 0 1 1 1 ]

* zero-current state at full supply
* The reference's own current when held there, as a share of the on state. A 1 ms ramp
* starts the reference by leakage alone wherever this share is large enough (all corners
* but ss_cold in the first cut), so slow_ratio does not show a dead start-up. The 100 ns
* ramp at ss_cold, where the share is smallest, is where a dead start-up shows.
alter @vramp[pwl] = [ 0 1 1 1 ]
tran 1n 2n
let izero = i(vsense)[0]

* figures
* A transient that stopped early or an on-state near zero leaves its figure unprinted.
if op1.ion > 1e-6
  let zero_state_ratio = izero / op1.ion
  echo "zero_state_ratio = $&zero_state_ratio"
  if tran1.tend > 20.09e-6
    let fast_ratio = tran1.ifast / op1.ion
    echo "fast_ratio = $&fast_ratio"
  end
  if tran2.tend_slow > 1.0199e-3
    let slow_ratio = tran2.islow / op1.ion
    echo "slow_ratio = $&slow_ratio"
  end
  if tran3.tend_en > 2.99e-6
    let en_ratio = tran3.ilna_en / op1.ion
    echo "en_ratio = $&en_ratio"
    if op1.itapon > 1e-6
      let ilna_on_ns = 1e9*tran3.turn_on - 100
      let pair_on_ns = 1e9*tran3.turn_on_pair - 100
      echo "ilna_on_ns = $&ilna_on_ns"
      echo "pair_on_ns = $&pair_on_ns"
    end
  end
end

* The DAC reference has a start-up of its own, so its current is read after both ramps too,
* sinking into the reference.
if op1.idacon > 1e-6
  if tran1.tend > 20.09e-6
    let dac_fast_ratio = tran1.idacfast / op1.idacon
    echo "dac_fast_ratio = $&dac_fast_ratio"
  end
  if tran2.tend_slow > 1.0199e-3
    let dac_slow_ratio = tran2.idacslow / op1.idacon
    echo "dac_slow_ratio = $&dac_slow_ratio"
  end
end
.endc
.end

* ref_loop: the loop of each reference in bias_ref opened at its NMOS diode, swept in voltage
.include ../ip/bias_ref.sp

Vdd vdd 0 {vdd}

* reference, its outputs held at MB's level and near the DAC diode's
* Plain sources keep the npn pair out of the sweep, where it stalls at zero current in the cold.
XREF ilna idac en vdd 0 bias_ref
Renable vdd en 1k
Vilna ilna 0 0.74
Vidac idac 0 0.6

* One diode node at a time is held by vforce through 1 mohm, the others are left at 1 Tohm.
* The forced node's own diode then takes i_diode, and everything else on the node, its
* mirror and the start-up, returns i_diode - i(vforce). The loop's ratio is return over diode.
Vforce force 0 dc 0.4
Rcore force xref.nbias 1e12
Rrise force xref.nrise 1e12
Rflat force xref.nflat 1e12

.control
set num_threads=1

set loops = ( core rise flat )
set diodes = ( xmn1 xmn5 xmn3 )
foreach number 1 2 3
  set loop = $loops[$number]
  set diode = $diodes[$number]
  alter r{$loop} = 1e-3
  save @n.xref.{$diode}.nsg13_lv_nmos[ids] vforce#branch
  dc vforce 0.1 0.9 1m
  alter r{$loop} = 1e12

  let diode_current = @n.xref.{$diode}.nsg13_lv_nmos[ids]
  let returned = diode_current + vforce#branch
  let ratio = returned / diode_current
  let gain = deriv(returned) / deriv(diode_current)

* operating point: the last crossing of ratio 1 from above
  let points = length(ratio)
  let index = 0
  let crossing = -1
  while index < points - 1
    if ratio[index] >= 1
      if ratio[index + 1] < 1
        let crossing = index
      end
    end
    let index = index + 1
  end

* above it up to the end of the sweep, and below it down to 1 % of its current
  if crossing >= 0
    let operating = diode_current[crossing]
    let operating_ua = operating * 1e6
    let gain_op = gain[crossing]
    let ratio_above = 0
    let gain_above = 0
    let ratio_below = 100
    let index = 0
    while index < points
      if diode_current[index] > 1.2 * operating
        if ratio[index] > ratio_above
          let ratio_above = ratio[index]
        end
        if gain[index] > gain_above
          let gain_above = gain[index]
        end
      end
      if diode_current[index] > 0.01 * operating
        if diode_current[index] < 0.8 * operating
          if ratio[index] < ratio_below
            let ratio_below = ratio[index]
          end
        end
      end
      let index = index + 1
    end
    echo "{$loop}_current_ua = $&operating_ua"
    echo "{$loop}_gain_op = $&gain_op"
    echo "{$loop}_ratio_above_max = $&ratio_above"
    echo "{$loop}_gain_above_max = $&gain_above"
    echo "{$loop}_ratio_below_min = $&ratio_below"
  end
end
.endc
.end

* dac_law: the DAC reference at the corner against 27 C and 1.2 V of its process, and its headroom
.include ../ip/bias_ref.sp
.include ../ip/active_core.sp
.include ../ip/coil.sp

Vdd vdd 0 {vdd}

* reference into the core's MB and DAC, idac sensed
XREF ilna idac_ref en vdd 0 bias_ref
Renable vdd en 1k
Vsense idac_ref idac 0

* the drawn core with the DAC at the reset code 1_1000, cascode drain at vdd
XCORE g s tap out ilna idac t0 t1 t2 t3 lin_en vdd 0 active_core
XLS s tap coil l=0.156n
XLSA tap 0 coil l=0.234n
Vout out 0 {vdd}
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 0 t2 1k
Rt3 vdd t3 1k
Ren vdd lin_en 1k

.control
set num_threads=1
save vsense#branch

* at the corner
op
let idac = -i(vsense)

* V_DS margin of every device that must stay saturated, the start-up switches left out
let margin = 1
foreach device xmn1 xmn2a xmn2b xmn2c xmn2d xmsub1 xmsub2 xmdiff xmdac xmn5 xmn6a xmn6b xmn6c xmn6d xmn3 xmn4a xmn4b xmn4c xmn4d xmpull2
  let device_margin = abs(@n.xref.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xref.{$device}.nsg13_lv_nmos[vdss])
  if device_margin < margin
    let margin = device_margin
    set tightest = $device
  end
end
foreach device xmp1 xmp2 xmout xmadd1 xmadd2 xmadd3 xmp5 xmp6 xmp3 xmp4
  let device_margin = abs(@n.xref.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xref.{$device}.nsg13_lv_pmos[vdss])
  if device_margin < margin
    let margin = device_margin
    set tightest = $device
  end
end

* 27 C and 1.2 V, where the held code is chosen
option temp=27
alter vdd dc = 1.2
op
let idac_held = -i(vsense)

let idac_ua = op1.idac * 1e6
let idac_held_ua = idac_held * 1e6
let law = op1.idac / idac_held
let margin_mv = op1.margin * 1e3
echo "idac_ua = $&idac_ua"
echo "idac_held_ua = $&idac_held_ua"
echo "law = $&law"
echo "margin_mv = $&margin_mv"
echo "tightest device: $tightest"
.endc
.end

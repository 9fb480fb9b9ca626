* dac: trim DAC through the npn pair of the drawn core, codes 0 to 15
.include ../ip/bias_ref.sp
.include ../ip/active_core.sp
.include ../ip/coil.sp

Vdd vdd 0 {vdd}

* reference, its LNA output held at MB's level
XREF ilna_ref idac en vdd 0 bias_ref
Renable vdd en 1k
Vilna ilna_ref 0 0.74

* The core's ilna is grounded, so M1 and MB are off and the current into out through the
* cascode M2 is QA's collector current alone. s and the tap return through Ls and its loss.
XCORE g s tap out ilna idac t0 t1 t2 t3 lin_en vdd 0 active_core
Vm1off ilna 0 0
XLS s tap coil l=0.156n
XLSA tap 0 coil l=0.234n
Vout out 0 {vdd}

* trim pins, each driven through 1 kohm
* Vcode steps through the states in one dc sweep, so that each point starts from the solution of
* the last one: 16 is the pair off at full code, then codes 15 down to 0. Code 0, with QA at almost
* no current, needs gmin stepping, which costs least when it comes last. Each select takes its
* bit from v(code) rounded within its own expression: a node that held the rounded code came out
* a hair below 8 at code 8, so the bits read 7 there (doc/failures.rst).
* The selects are 0 or 1 and the E sources scale them to vdd.
Vcode code 0 0
Bsel0 sel0 0 v=floor(min(v(code), 15) + 0.5) - 2*floor(floor(min(v(code), 15) + 0.5)/2)
Bsel1 sel1 0 v=floor(floor(min(v(code), 15) + 0.5)/2) - 2*floor(floor(min(v(code), 15) + 0.5)/4)
Bsel2 sel2 0 v=floor(floor(min(v(code), 15) + 0.5)/4) - 2*floor(floor(min(v(code), 15) + 0.5)/8)
Bsel3 sel3 0 v=floor(floor(min(v(code), 15) + 0.5)/8)
Bselen selen 0 v=v(code) < 15.5 ? 1 : 0
Esel0 d0 0 sel0 0 {vdd}
Esel1 d1 0 sel1 0 {vdd}
Esel2 d2 0 sel2 0 {vdd}
Esel3 d3 0 sel3 0 {vdd}
Eselen den 0 selen 0 {vdd}
Rt0 d0 t0 1k
Rt1 d1 t1 1k
Rt2 d2 t2 1k
Rt3 d3 t3 1k
Rlen den lin_en 1k

.control
set num_threads=1
save vout#branch

* the pair off, then the code sweep
dc vcode 16 0 -1
let states = -i(vout)
let points = length(states)
if points ne 17
  echo "Error: the code sweep ended after $&points of 17 points"
end
let icq = states[16,1]
let ioff = states[0]

let lsb = (icq[15] - icq[0]) / 15
let steps = icq[1,15] - icq[0,14]
let min_step_lsb = vecmin(steps) / lsb
let fs_ua = icq[15] * 1e6
let i_code0_ua = icq[0] * 1e6
let i_code15_ua = icq[15] * 1e6
let off_ua = ioff * 1e6
echo "min_step_lsb = $&min_step_lsb"
echo "fs_ua = $&fs_ua"
echo "i_code0_ua = $&i_code0_ua"
echo "i_code15_ua = $&i_code15_ua"
echo "off_ua = $&off_ua"
.endc
.end

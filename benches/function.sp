function: the whole IP from power-up in power-down, then en raised, at the reset code with a -30 dBm tone
.include ../ip/active_core.sp
.include ../ip/bias_ref.sp
.include ../ip/lna_match.sp
.include ../ip/coil.sp
.include ../ip/arete_lna.sp
.include mixer_load.sp

* -30 dBm available from 50 ohm is 20 mV of EMF
.param tone=20m

* trap with a tight truncation error keeps the tone's amplitude within 0.05 dB of a
* 4 ps gear run, at a tenth of the time; gear damps the tone at coarse steps
.options method=trap trtol=1

Vdd vdd 0 pwl(0 0 100n {vdd})
* The tone starts at 930 ns, once the bias has settled (settle_ns), 20 ns before the gain's window:
* the tanks ring up with time constants of 2Q/w, 1.3 ns at the coils' Q of 10, and at tt the gain
* read 13.992 dB with the tone from 930 ns and from 800 ns alike. The turn_on bench follows the
* gain through turn-on, because a tone from en on would cost most of this bench's run in both
* configurations.
Vemf emf 0 dc 0 sin(0 {tone} 2.44e9 930n)
Rsrc emf rfin 50

* en from the radio's sequencer, low through the supply ramp and raised at 120 ns
Venable enable 0 pwl(0 0 120n 0 120.1n 1)
Benable enable_drive 0 v=v(vdd)*v(enable)
Renable enable_drive en 1k

* trim register
* The RTL runs in Icarus under d_cosim (make cosim builds the .vvp). Its reset is released at
* 200 ns, after the supply ramp, and we stays low, so it holds the reset code 1_1000 from
* power-up. The clock runs at 50 MHz throughout.
Vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 200n 0 200.1n {vdd})
Vwe we 0 0
Vdata data 0 0
Ain [clk rst_n we data data data data data] [clk_d rst_n_d we_d d4 d3 d2 d1 d0] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)
Areg [clk_d rst_n_d we_d d4 d3 d2 d1 d0] [q_en q_t3 q_t2 q_t1 q_t0] trim_reg
.model trim_reg d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_reg_cosim.vvp"]

* Bridges with 100 ps edges give 0 to 1 V. The register sits on the IP's supply, so each
* level is scaled by vdd before the 1 kohm pin resistor.
Apins [q_en q_t3 q_t2 q_t1 q_t0] [en_n t3_n t2_n t1_n t0_n] to_pins
.model to_pins dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
Bt0 t0_drive 0 v=v(vdd)*v(t0_n)
Bt1 t1_drive 0 v=v(vdd)*v(t1_n)
Bt2 t2_drive 0 v=v(vdd)*v(t2_n)
Bt3 t3_drive 0 v=v(vdd)*v(t3_n)
Ben en_drive 0 v=v(vdd)*v(en_n)
Rt0 t0_drive t0 1k
Rt1 t1_drive t1 1k
Rt2 t2_drive t2 1k
Rt3 t3_drive t3 1k
Ren en_drive lin_en 1k

XIP rfin rfout t0 t1 t2 t3 lin_en en vdd 0 arete_lna
XMIX rfout vdd 0 mixer_load

* quadrature products for a single-bin DFT of the output at 2.44 GHz
Bre re 0 v=v(rfout)*cos(2*3.14159265358979*2.44e9*time)
Bim im 0 v=v(rfout)*sin(2*3.14159265358979*2.44e9*time)

.control
save v(rfout) v(xip.ilna) v(re) v(im) v(vdd) v(t0) v(t1) v(t2) v(t3) v(lin_en) v(en)
tran 1n 1u uic
meas tran ilna_final avg v(xip.ilna) from=0.9u to=1u
let band = 0.99*ilna_final
meas tran settle when v(xip.ilna)=band cross=last
meas tran out_re integ v(re) from=0.95u to=1u
meas tran out_im integ v(im) from=0.95u to=1u
let amplitude = 2*sqrt(out_re^2 + out_im^2)/50n
let gain_db = 20*log10(amplitude/20m)
let settle_ns = 1e9*settle - 120

* the pins must sit at the reset code 1_1000, or the gain belongs to another code
meas tran vdd_end find v(vdd) at=0.9u
meas tran t0_end find v(t0) at=0.9u
meas tran t1_end find v(t1) at=0.9u
meas tran t2_end find v(t2) at=0.9u
meas tran t3_end find v(t3) at=0.9u
meas tran en_end find v(lin_en) at=0.9u
meas tran enable_end find v(en) at=0.9u
let high = 0.9*vdd_end
let low = 0.1*vdd_end
let pins_high = (t3_end gt high) and (en_end gt high) and (enable_end gt high)
let pins_low = (t0_end lt low) and (t1_end lt low) and (t2_end lt low)
if (pins_high and pins_low) eq 0
  echo "Error: pins en lin_en t3 t2 t1 t0 at $&enable_end $&en_end $&t3_end $&t2_end $&t1_end $&t0_end V, not the reset code"
end
echo "gain_db = $&gain_db"
echo "settle_ns = $&settle_ns"
.endc
.end

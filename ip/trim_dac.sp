* trim_dac: 4-bit binary-weighted PMOS current-steering DAC
.subckt trim_dac iref t0 t1 t2 t3 lin_en iout vdd vss

* input diode
* four units take the 10 uA reference, so a unit carries 2.5 uA (size.py)
* unit: W/L of 10 at L = 2 um, long for matching
XMD1 iref iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMD2 iref iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMD3 iref iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMD4 iref iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2

* pair off
* lin_en low lifts the unit gates to vdd, which turns every segment off
XMEN iref lin_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* base unit
* its switch pair has fixed gates and matches the drop of the steered units
* switch: 1 um at minimum L, under 25 mV drop at a unit current
XMUNIT0 drain0 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT0 iout vss drain0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP0 vss vdd drain0 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bit 0, one unit
XINV0N t0_n t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XINV0P t0_n t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XBUF0N t0_buf t0_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBUF0P t0_buf t0_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMUNIT0_0 drain0_0 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT0_0 iout t0_n drain0_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP0_0 vss t0_buf drain0_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bit 1, two units
XINV1N t1_n t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XINV1P t1_n t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XBUF1N t1_buf t1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBUF1P t1_buf t1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMUNIT1_0 drain1_0 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT1_0 iout t1_n drain1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP1_0 vss t1_buf drain1_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT1_1 drain1_1 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT1_1 iout t1_n drain1_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP1_1 vss t1_buf drain1_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bit 2, four units
XINV2N t2_n t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XINV2P t2_n t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XBUF2N t2_buf t2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBUF2P t2_buf t2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMUNIT2_0 drain2_0 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT2_0 iout t2_n drain2_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP2_0 vss t2_buf drain2_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT2_1 drain2_1 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT2_1 iout t2_n drain2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP2_1 vss t2_buf drain2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT2_2 drain2_2 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT2_2 iout t2_n drain2_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP2_2 vss t2_buf drain2_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT2_3 drain2_3 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT2_3 iout t2_n drain2_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP2_3 vss t2_buf drain2_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bit 3, eight units
XINV3N t3_n t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XINV3P t3_n t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XBUF3N t3_buf t3_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBUF3P t3_buf t3_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMUNIT3_0 drain3_0 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_0 iout t3_n drain3_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_0 vss t3_buf drain3_0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT3_1 drain3_1 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_1 iout t3_n drain3_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_1 vss t3_buf drain3_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT3_2 drain3_2 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_2 iout t3_n drain3_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_2 vss t3_buf drain3_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT3_3 drain3_3 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_3 iout t3_n drain3_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_3 vss t3_buf drain3_3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT3_4 drain3_4 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_4 iout t3_n drain3_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_4 vss t3_buf drain3_4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT3_5 drain3_5 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_5 iout t3_n drain3_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_5 vss t3_buf drain3_5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT3_6 drain3_6 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_6 iout t3_n drain3_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_6 vss t3_buf drain3_6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMUNIT3_7 drain3_7 iref vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMOUT3_7 iout t3_n drain3_7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMDUMP3_7 vss t3_buf drain3_7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends trim_dac

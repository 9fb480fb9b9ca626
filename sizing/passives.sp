* passives: resistance and capacitance of the kit's resistor and MIM units at 1 MHz

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* emitter unit, base feed and bias feed lengths, de-Q resistor lengths
VRSIL rsil_unit 0 dc 0 ac 1
VRHIGH3 rhigh_l3 0 dc 0 ac 1
VRHIGH7 rhigh_l7 0 dc 0 ac 1
VRPPD1 rppd_l1 0 dc 0 ac 1
VRPPD4 rppd_l4 0 dc 0 ac 1
XRSIL rsil_unit 0 0 rsil w=1u l=8u
XRHIGH3 rhigh_l3 0 0 rhigh w=0.5u l=3u
XRHIGH7 rhigh_l7 0 0 rhigh w=0.5u l=7u
XRPPD1 rppd_l1 0 0 rppd w=2u l=1u
XRPPD4 rppd_l4 0 0 rppd w=2u l=4u

* two MIM squares separate the area and edge terms
VC10 cmim_10 0 dc 0 ac 1
VC40 cmim_40 0 dc 0 ac 1
XC10 cmim_10 0 cap_cmim w=10u l=10u
XC40 cmim_40 0 cap_cmim w=40u l=40u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 1e6 1e6
let frequency = real(frequency)
setscale frequency
let rsil_w1_l8 = real(-1 / i(VRSIL))
let rhigh_w05_l3 = real(-1 / i(VRHIGH3))
let rhigh_w05_l7 = real(-1 / i(VRHIGH7))
let rppd_w2_l1 = real(-1 / i(VRPPD1))
let rppd_w2_l4 = real(-1 / i(VRPPD4))
let cmim_10x10 = imag(-i(VC10)) / (2 * pi * frequency)
let cmim_40x40 = imag(-i(VC40)) / (2 * pi * frequency)
wrdata passives.txt rsil_w1_l8 rhigh_w05_l3 rhigh_w05_l7 rppd_w2_l1 rppd_w2_l4 cmim_10x10 cmim_40x40
.endc

.end

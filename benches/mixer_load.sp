* mixer_load: the next stage's input, one gate of a Gilbert mixer's input pair
.subckt mixer_load in vdd vss

* input gate bias from a replica of one input device over the tail's drop
XRBI vdd vbi vss rppd w=1u l=16u
XMBI vbi vbi vtr vss sg13_lv_nmos w=5u l=0.13u ng=2
XRTR vtr vss vss rppd w=1u l=6u
XRIN vbi in vss rhigh w=0.5u l=3u
XRRF vbi ref vss rhigh w=0.5u l=3u
XCRF ref vss cap_cmim w=30u l=30u

* input pair, 1 mA each, 16 fingers of 2.5 um
XMIN1 x1 in tail vss sg13_lv_nmos w=40u l=0.13u ng=16
XMIN2 x2 ref tail vss sg13_lv_nmos w=40u l=0.13u ng=16

* tail, 2 mA mirrored 8:1
XRBT vdd vbt vss rppd w=1u l=9u
XMBT vbt vbt vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XMT tail vbt vss vss sg13_lv_nmos w=80u l=0.13u ng=32

* switching quad with the LO held static, one switch of each pair on
XMQ1 o1 vdd x1 vss sg13_lv_nmos w=20u l=0.13u ng=8
XMQ2 o2 vss x1 vss sg13_lv_nmos w=20u l=0.13u ng=8
XMQ3 o1 vss x2 vss sg13_lv_nmos w=20u l=0.13u ng=8
XMQ4 o2 vdd x2 vss sg13_lv_nmos w=20u l=0.13u ng=8
XRL1 vdd o1 vss rppd w=4u l=2.3u
XRL2 vdd o2 vss rppd w=4u l=2.3u
.ends mixer_load

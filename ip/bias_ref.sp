* bias_ref: constant-gm reference with start-up and LNA and DAC current outputs
.subckt bias_ref ilna idac vdd vss

* NMOS pair, 1:4
* W/L of 1 keeps XMN1 in strong inversion at 10 uA, long L for matching
XMN1 nbias nbias vss vss sg13_lv_nmos w=4u l=4u ng=1
* four copies of XMN1 for a ratio of 4
XMN2A pbias nbias degen vss sg13_lv_nmos w=4u l=4u ng=1
XMN2B pbias nbias degen vss sg13_lv_nmos w=4u l=4u ng=1
XMN2C pbias nbias degen vss sg13_lv_nmos w=4u l=4u ng=1
XMN2D pbias nbias degen vss sg13_lv_nmos w=4u l=4u ng=1
* 13 kohm sets 10 uA in each branch at tt
XR1 degen vss vss rppd w=1u l=50u

* PMOS mirror
* 0.5 uA per um keeps the PMOS near weak inversion, for a low VDSsat at ilna
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2

* LNA bias output
* 36 times XMP2 for the 360 uA that MB needs (size.py), at XMP2's current density
XMOUT ilna pbias vdd vdd sg13_lv_pmos w=720u l=0.5u ng=72

* DAC reference output
* a copy of XMN1 for 10 uA
XMDAC idac nbias vss vss sg13_lv_nmos w=4u l=4u ng=1

* start-up
* XMSTART feeds nbias while sense is low. Once the core conducts, XMSENSE lifts
* sense to vdd and XMSTART turns off, leaving only the pull-down stack's current.
XMSTART nbias sense vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* about 2 uA, several times what the stack draws
XMSENSE sense pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
* 80 um of minimum-width channel, 0.3 uA at tt and under 0.6 uA at ff, 1.32 V, -40 C
XMPD1 sense vdd stack1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD2 stack1 vdd stack2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD3 stack2 vdd stack3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD4 stack3 vdd stack4 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD5 stack4 vdd stack5 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD6 stack5 vdd stack6 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD7 stack6 vdd stack7 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD8 stack7 vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1
.ends bias_ref

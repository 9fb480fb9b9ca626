* bias_ref: constant-gm reference with start-up, LNA output and a DAC reference with its own temperature law
.subckt bias_ref ilna idac en vdd vss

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
* One finger each, so that XMOUT needs few. Every finger is a device in each extracted
* two-tone, and the kit's PMOS model fails on fingers much over 10 um.
XMP1 nbias pbias vdd vdd sg13_lv_pmos w=9.9u l=0.5u ng=1
XMP2 pbias pbias vdd vdd sg13_lv_pmos w=9.9u l=0.5u ng=1

* LNA bias output
* 36 times XMP2 for the 360 uA that MB needs (size.py), and one finger more, because 36 gave
* 2 % less current at tt than the 72 fingers of 10 um at half the density
XMOUT ilna pbias vdd vdd sg13_lv_pmos w=366.3u l=0.5u ng=37

* DAC reference output
* Three copies of XMP6 feed diff and two copies of XMN3 draw from it, so XMDIFF carries
* 3 Irise - 2 Iflat: 11 uA at tt, 0.12 to 0.28 of its 27 C value at -40 C and 1.6 to 1.9 at 85 C.
* Each copy's drain sits near that of the device it copies, so the supply moves both terms alike.
* The kit's resistor corners move rsil against rppd, and the difference magnifies that ratio,
* so the law at -40 C reads 0.09 with ss MOS on bcs resistors and 0.32 with ff MOS on wcs.
XMADD1 diff prise vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMADD2 diff prise vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMADD3 diff prise vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMSUB1 diff nflat vss vss sg13_lv_nmos w=8u l=8u ng=1
XMSUB2 diff nflat vss vss sg13_lv_nmos w=8u l=8u ng=1
* W/L of 1/3 keeps diff between the two sides' saturation limits from 1 to 22 uA
XMDIFF diff diff vss vss sg13_lv_nmos w=4u l=12u ng=1
* 20 % wider than XMDIFF for the 11 uA of the constant-gm unit at tt
XMDAC idac diff vss vss sg13_lv_nmos w=4.8u l=12u ng=1

* start-up
* XMSTART feeds nbias while sense is low. Once the core conducts, XMSENSE lifts
* sense to vdd and XMSTART turns off, leaving only the pull-down stack's current.
XMSTART nbias sense vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
* about 2 uA, several times what the stack draws
XMSENSE sense pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* 80 um of minimum-width channel, 0.3 uA at tt and under 0.6 uA at ff, 1.32 V, -40 C
* The stack's gates follow en, so power-down cuts its path.
XMPD1 sense en stack1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD2 stack1 en stack2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD3 stack2 en stack3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD4 stack3 en stack4 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD5 stack4 en stack5 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD6 stack5 en stack6 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD7 stack6 en stack7 vss sg13_lv_nmos w=0.15u l=10u ng=1
XMPD8 stack7 en vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* rising reference
* The core again, at four times its NMOS area and with W/L of 10 for the PMOS, because the
* difference magnifies each reference's mismatch about threefold.
XMN5 nrise nrise vss vss sg13_lv_nmos w=8u l=8u ng=1
XMN6A prise nrise drise vss sg13_lv_nmos w=8u l=8u ng=1
XMN6B prise nrise drise vss sg13_lv_nmos w=8u l=8u ng=1
XMN6C prise nrise drise vss sg13_lv_nmos w=8u l=8u ng=1
XMN6D prise nrise drise vss sg13_lv_nmos w=8u l=8u ng=1
XR3 drise vss vss rppd w=1u l=50u
XMP5 nrise prise vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMP6 prise prise vdd vdd sg13_lv_pmos w=40u l=4u ng=2

* flat reference
* The rising reference with rsil in place of rppd. rsil's temperature coefficient of
* 3100 ppm/K against rppd's 170 makes Iflat fall against Irise as T rises, while the identical
* devices give both the same MOS process and supply terms.
XMN3 nflat nflat vss vss sg13_lv_nmos w=8u l=8u ng=1
XMN4A pflat nflat dflat vss sg13_lv_nmos w=8u l=8u ng=1
XMN4B pflat nflat dflat vss sg13_lv_nmos w=8u l=8u ng=1
XMN4C pflat nflat dflat vss sg13_lv_nmos w=8u l=8u ng=1
XMN4D pflat nflat dflat vss sg13_lv_nmos w=8u l=8u ng=1
* 13.3 kohm in ten folds. Its length sets the law: 1 um more adds about 0.02 to the -40 C share.
XR2 dflat vss vss rsil w=0.5u l=96u b=9
XMP3 nflat pflat vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMP4 pflat pflat vdd vdd sg13_lv_pmos w=40u l=4u ng=2

* start-up of both
* XMSTART2 and XMSTART3 feed nrise and nflat until both references conduct and lift sense2
* through XMSENSE2 and XMSENSE3 in series. XMPULL2, a weak copy of XMN1, holds sense2 low
* until then, so these start once the core runs.
XMSTART2 nrise sense2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMSTART3 nflat sense2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMSENSE2 sense3 prise vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMSENSE3 sense2 pflat sense3 vdd sg13_lv_pmos w=4u l=0.5u ng=1
XMPULL2 sense2 nbias vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* power-down
* en low turns both cores' mirrors off and holds both start-ups off. The clamp keeps ilna at
* vss, because MB, a diode, would turn XMOUT's leakage into a gate voltage that M1 copies.
XINVN en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XINVP en_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMOFFP pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOFFN nbias en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMHOLD sense en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 1 kohm in triode holds ilna within a millivolt of vss under XMOUT's leakage at ff_hot
XMCLAMP ilna en_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMOFFRP prise en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOFFRN nrise en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOFFFP pflat en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOFFFN nflat en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMHOLD2 sense2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends bias_ref

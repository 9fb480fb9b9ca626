* lna_match: input DC block, output tank capacitor, de-Q resistor, output coupling, bypass
.subckt lna_match rfin gin out rfout vdd vss

* C_IN 5.22 pF, a reactance of Rs/4 that Lg absorbs (size.py)
XCIN rfin gin cap_cmim w=58.9u l=58.9u

* C_T 1.90 pF tunes Ld with the core's and the mixer's capacitance (size.py)
XCT out vss cap_cmim w=35.5u l=35.5u
* R_Q 122 ohm sets the 87 ohm load for 14.5 dB from the EMF (size.py)
XRQ out vdd vss rppd w=2u l=0.67u

* C_O 1.17 pF, 0.2 dB of divider loss into the mixer gate (size.py)
XCO out rfout cap_cmim w=27.8u l=27.8u

* supply bypass, which is also the cascode gate's
XCB1 vdd vss cap_cmim w=60u l=60u
XCB2 vdd vss cap_cmim w=60u l=60u
.ends lna_match

* lna_match: input DC block, output tank capacitor, de-Q resistor, output coupling, bypass
.subckt lna_match rfin gin out rfout vdd vss

* C_IN 5.22 pF, a reactance of Rs/4 that Lg absorbs (size.py)
XCIN rfin gin cap_cmim w=58.9u l=58.9u

* C_T 1.74 pF puts the output tank's peak 1 % above the midpoint of the ss_cold and ff peaks
* on the extracted core (make wide), because ss_cold has the least gain to spare
XCT out vss cap_cmim w=34.0u l=34.0u
* R_Q 134 ohm, 10 % above size.py's 122 ohm, for 0.5 dB more gain
XRQ out vdd vss rppd w=2u l=0.765u

* C_O 1.17 pF, 0.2 dB of divider loss into the mixer gate (size.py)
XCO out rfout cap_cmim w=27.8u l=27.8u

* supply bypass, which is also the cascode gate's
XCB1 vdd vss cap_cmim w=60u l=60u
XCB2 vdd vss cap_cmim w=60u l=60u
.ends lna_match

IM3 sidebands
=============

With the npn pair trimmed, M1's third-order transconductance is cancelled and what is left of
the IM3 comes from second-order products mixed back with the tones. Those products sit at
2f0 (4.88 GHz) and at the beat (20 MHz), and the impedance they see differs above and below
the band, so the two IM3 sidebands need not match. After the tanks were recentred the lower
sideband (2 f1 - f2, 2.42 GHz) set the intercept at tt, about 3 dB below the upper one
(2 f2 - f1, 2.48 GHz). This record finds where the lower sideband comes from and how the
pair's emitter return was moved to meet it.

All two-tones here use the ``iip3`` bench's tones (2.44 and 2.46 GHz, -30 dBm each) and read
the IM3 at the mixer gate (``rfout``). "Transistors" means the extracted active core
(capacitance only) with ``bias_ref``, ``lna_match`` and the coils on the schematic. "Model"
means the polynomial model of the model documentation, fitted in the same run to the sweeps
of the extracted core at tt.

Which device makes it
---------------------

The model holds each device's second-order terms as separate parameters, so each can be set
to zero while the rest of the circuit stays as it is. The table gives both sidebands at code
10, the model's pick and the transistors' best code, from the ``contributions`` bench of
``design/sidebands.toml`` at tt (model, tree of commit cd9d436, out folder
``build/sidebands/contributions``). Zeroing a term that helps the cancellation makes a
sideband worse, so a negative change marks a term that works against the others.

.. list-table::
   :header-rows: 1

   * - second-order terms set to zero
     - lower (dBm)
     - upper (dBm)
     - best code, its IIP3 (dBm)
   * - none
     - 6.18
     - 9.63
     - 10, 6.18
   * - M1's current, all three
     - 3.07
     - 4.33
     - 11, 3.07
   * - M1's v_gs squared (g20)
     - 2.40
     - 3.61
     - 9, 2.41
   * - M1's v_gs v_ds cross term (g11)
     - 7.86
     - 10.31
     - 10, 7.86
   * - M1's v_ds squared (g02)
     - 6.41
     - 9.99
     - 10, 6.41
   * - M1's charges
     - 6.42
     - 10.47
     - 9, 6.42
   * - M2's current
     - 5.09
     - 5.95
     - 9, 5.09
   * - M2's charges
     - 6.24
     - 9.74
     - 10, 6.24
   * - QA's collector current
     - 5.54
     - 6.91
     - 8, 5.64
   * - QA's base current
     - 7.16
     - 9.32
     - 15, 7.41
   * - QB's collector and base current
     - 6.82
     - 9.43
     - 10, 6.82
   * - all of the above
     - 7.66
     - 10.14
     - 6, 9.14

No single device makes the lower sideband. The largest shares are M1's cross term in v_gs and
v_ds, worth 1.7 dB on the lower sideband, and the pair's base currents (1.0 dB for QA, 0.6 dB
for QB), which rectify into RBB and put a beat on QA's base. M1's square law and M2's current
work the other way and cancel part of the rest. Even with every second-order term gone the
lower sideband stays 2.5 dB below the upper at code 10, so part of the imbalance is the
frequency response of the network around M1 and QA, and not a product at all.

Which node carries it
---------------------

The ``shorts_2f0`` and ``shorts_beat`` benches of ``design/sidebands.toml`` add an ideal
short on one node at a time and run the transistors at code 10 with 400 ns records (tree of
commit ce253e4, which differs from cd9d436 in the model bench's worker count only, out folders
``build/sidebands/shorts_2f0`` and ``build/sidebands/shorts_beat``). The short at 2f0 is
three series L-C branches of 100 nH, one on each product, each damped by 5 ohm. The short at
the beat is one lossless series L-C, compensated at the band centre. Every read settled within
0.03 dB between its last two windows.

.. list-table::
   :header-rows: 1

   * - node
     - 2f0 short: lower, upper (dBm)
     - beat short: lower, upper (dBm)
     - product on the node without a short, 2f0 and beat (uV)
   * - none
     - 5.91, 8.93
     - 5.91, 8.93
     - (below)
   * - ``g``
     - 4.91, 2.54
     - 6.35, 8.88
     - 552, 26
   * - ``s``
     - 6.43, 10.47
     - 5.68, 9.43
     - 552, 29
   * - ``casc``
     - 4.86, 7.42
     - 5.82, 8.79
     - 46, 14
   * - QA's base
     - 3.93, 2.38
     - 7.34, 7.77
     - 544, 177
   * - ``out``
     - 5.45, 6.71
     - 5.81, 9.31
     - 887, 145

Taking 2f0 away never helps the lower sideband by more than 0.5 dB, and at ``g`` and QA's
base it costs both sidebands, because the 2f0 products there already cancel part of the IM3.
Note that the short at ``out`` is not clean. It resonates with the output tank and doubled
the 2 f2 product there (430 to 885 uV), so that row does not show what a clean short would.
At the beat the one node that matters is QA's base, which carries six times the beat of any
other node of the input stage. Shorting it raised the lower sideband by 1.4 dB and lowered the
upper by 1.2 dB, leaving them 0.4 dB apart. This agrees with the model, where QA's and QB's
base currents are the second-largest share.

A termination at QA's base cannot be made from kit parts. At 20 MHz an L-C short needs about
1 uH, and a capacitor that shunts the beat there would also shunt the RF that XCC brings to
the base. A larger XCC ties the base's beat to ``g`` instead. In the model (copies of the
``contributions`` run's model deck, one change at a time) 1 pF more from ``g`` to the base
raised the best code's IIP3 from 6.18 to 6.61 dBm and 3 pF to 6.90 dBm, with the lower
sideband still the worse by more than 4 dB.

Emitter return on a tap of Ls
-----------------------------

What is left of the lower sideband at the best code lies nearly in quadrature with QA's
third-order current, so more or less QA current cannot reach it. The code map shows this:
from code 8 to 13 the model's lower sideband stays within 0.12 dB while the upper one moves by
1.5 dB. The phases of the separate contributions were not read. Returning QA's emitters to a tap on Ls, and not to M1's source,
is the modified derivative superposition of Aparin and Larson ("Modified derivative
superposition method for linearizing FET low-noise amplifiers", IEEE Trans. MTT, 2005). QA's
drive then includes part of the source's swing, which turns the phase of its third-order
current against M1's products.

The tap was swept on copies of the ``contributions`` run's model deck. The fraction is the
part of Ls between ``s`` and the tap, so 0 is today's circuit and 1 returns QA to ground.

.. list-table::
   :header-rows: 1

   * - tap fraction
     - best code
     - best IIP3 (dBm)
     - lower, upper (dBm)
   * - 0
     - 10
     - 6.18
     - 6.18, 9.63
   * - 0.15
     - 8 and 9
     - 7.84
     - 7.84, 12.06 (code 8)
   * - 0.2
     - 8
     - 8.52
     - 8.52, 14.11
   * - 0.25
     - 7
     - 9.28
     - 9.28, 12.95
   * - 0.3
     - 7
     - 10.16
     - 10.16, 13.55
   * - 0.35
     - 6
     - 11.17
     - 11.17, 11.78
   * - 0.4
     - 6
     - 11.64
     - 12.66, 11.64
   * - 0.45
     - 6
     - 10.74
     - 13.33, 10.74
   * - 0.5
     - 5
     - 9.99
     - 15.97, 9.99
   * - 1
     - 4
     - 5.31
     - 6.64, 5.31

The codes read were 0 to 15 at 0, codes 4, 7, 10, 13 and 15 at 0.25 and 1, codes 5 to 9 at
0.15, 0.2, 0.3 and 0.4, and codes 3 to 8 at 0.35, 0.45 and 0.5. Above 0.4 the upper sideband becomes
the worse one. A tap 40 % down Ls (0.156 nH above the tap, 0.234 nH below it) was built. Note
that the pair now needs less current, so the best code falls by about four codes at tt.

The tap is a port of ``active_core`` (``tap``), and the pair's three emitter resistors return
to it through a bus of their own beside the ``s`` bus. Ls is split in ``lna_coils`` into two
coils of the lumped model, and the tap's wire gets the same 15 fF estimate as ``s``. The model's
sweeps hold the tap with ``s``, so its polynomials are unchanged, and only its linear network
moves the pair's emitters and their junction capacitances to the tap. The experiments above ran
on the circuit before the tap.

Result on transistors
---------------------

Each figure below is from ``signoff sim`` of ``signoff/arete_linear.toml`` on the tree of
commit daed922, extracted core, one bench at one corner (out folders under ``build/tap``).

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - before the tap
     - with the tap
   * - ``iip3``, tt
     - best code, IIP3
     - 10, 5.91 dBm
     - 6, 11.21 dBm
   * - ``iip3``, tt
     - lower, upper sideband
     - 5.91, 8.94 dBm
     - 11.21, 13.34 dBm
   * - ``iip3``, tt
     - ``im3_balance_db``
     - 3.03 dB
     - 2.13 dB
   * - ``iip3``, tt
     - pair off, ``improvement_db``
     - 0.92 dBm, 4.99 dB
     - 0.90 dBm, 10.31 dB
   * - ``iip3``, tt
     - model at the best code, ``model_error_db``
     - 6.18 dBm, 0.27 dB
     - 11.64 dBm, 0.43 dB
   * - ``iip3``, ss_cold
     - best code, IIP3
     - not run
     - 2, 5.66 dBm
   * - ``iip3``, ff_cold
     - best code, IIP3
     - not run
     - 2, 5.88 dBm
   * - ``iip3``, ss_hot
     - best code, IIP3
     - not run
     - 10, 1.33 dBm
   * - ``iip3``, ff_hot
     - best code, IIP3
     - not run
     - 8, 3.51 dBm
   * - ``iip3_held``, ff_cold
     - held code, IIP3
     - 10, 0.60 dBm
     - 5, 0.13 dBm
   * - ``ac``, tt
     - worst gain, S11
     - not run
     - 14.09 dB, -17.67 dB
   * - ``ac``, ss_cold
     - worst gain, S11
     - 12.35 dB, -14.30 dB
     - 12.36 dB, -14.25 dB
   * - ``noise``, tt
     - worst noise figure
     - not run
     - 1.72 dB
   * - ``noise``, ss_hot
     - worst noise figure
     - not run
     - 2.13 dB

The "before" column is from ``signoff sim`` of ``iip3`` on commit 23cb838 at tt, from the
``ac`` run at ss_cold on top of commit 2816599 that the design failures record names for the
centred tanks, and from the CI run of commit 610feba for ``iip3_held``. At tt the IIP3 rose by 5.3 dB and both
aims of the stage are met there (``iip3_aim`` at least 10 dBm, ``im3_balance`` at most 3 dB),
as is ``cancellation_gain``. The peak of the code map is sharper than before. On transistors at
tt the neighbouring codes 5 and 7 read 9.58 and 10.35 dBm against 11.21 dBm at code 6 (the
``neighbours`` bench of ``design/sidebands.toml``, out folder ``build/tap/neighbours_tt``), and
at the cold corners the best code is now 2. At the hot corners the two sidebands lie
within 0.1 dB of each other, so the pair's residual third-order term sets the intercept there. ``signoff run signoff/active_core.toml`` passed
(DRC, LVS, extraction, the function bench and the layout fault) on the drawn tap.

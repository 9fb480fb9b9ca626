Design failures
===============

Each failure met while designing, with its cause and its fix. Every figure here is from the
schematic. Where an entry names no other run, its figures come from ``signoff sim`` of the
bench concerned at the corner named (tt where none is named) while designing, before commit
6faf0ea, and those runs' outputs were not kept. Sizes and densities come from
``sizing/sizes.txt``. The current figures are in the README.

M1 below its g3 zero crossing
   At V_GS 0.62 V (W 360 um) M1's g3 is positive, so the npn pair could only add to the
   third-order term, and no QA current raised IIP3 above the pair-off +3.5 dBm. M1 now runs
   at 65.8 uA/um (V_GS 0.74 V), above the g3 zero crossing at every process and temperature
   corner, and the MIM ``XCEX`` makes up the gate-source capacitance that Q_in needs.

Mixer load biased in triode
   The first ``mixer_load`` left its tail at 80 mV and its input pair near weak
   inversion. Its strongly nonlinear gate capacitance set the IM3 at the mixer gate, and
   IIP3 fell as QA's current rose. With a linear load the cancellation worked. The load
   now biases its input pair at about 0.7 mA a side from a replica, and the code map peaks
   inside the code range.

QA sized for M1's g3 alone
   Four QA units on a 2.5 uA DAC unit put the optimum at code 1. ``size.py`` now includes
   the cascode's swing at casc, which doubles Re(epsilon), and gives N = 2 with a 1.25 uA
   unit.

Trim optimum beyond the top code
   In the clean-clone CI run of commit 6faf0ea the whole circuit's code map at tt still rose
   at code 15 (7.28 dBm, steps shrinking toward a peak near code 16.5), so the optimum lay
   outside the trim.
   ``size.py`` estimates epsilon from M1 and its cascode alone, and the coils, tank and mixer
   load raise the current QA needs about threefold. The DAC unit now comes from the map. It is
   2.5 uA (a four-unit input diode), the largest unit that keeps QA's gm R_E under 0.14 at
   code 15, and in the CI run of commit 6e30c36 the map at tt peaks at code 8.

Gain below 10 dB at ss_hot
   With Ld = 1 nH and a 13 dB target, the ``ac`` bench at ss_hot gave 9.97 dB at code 0. The wcs
   capacitors and the slow devices moved the output resonance 5 % below the band, and the
   loaded tank Q of 4.8 turned that into 2 dB of droop at 2.48 GHz. Ld is now 2 nH (loaded
   Q 2.85) and the gain target 14.5 dB, which gave 12.4 dB at ss_hot.

Slow transients
   The ``function`` bench took 6 min 47 s with gear steps of 4 ps from power-up, and each
   two-tone run about 22 s. Gear damps a sine at coarse steps (0.8 dB low at 20 ps), so it
   needs the fine step. Trapezoidal integration holds the amplitude: the two-tone benches
   use it with steps of at most 8 ps (IIP3 within 0.01 dB of gear at 4 ps), and the
   ``function`` bench uses it with ``trtol=1`` and the tone starting at 800 ns, after the
   bias has settled (within 0.02 dB, in 44 s).

Start-up pull-down too strong
   Three 0.15/10 um NMOS in series drew 0.8 uA at tt and held the start-up sense node 60 mV
   low. Eight in series draw 0.31 uA at tt and 0.57 uA at the worst corner.

Reference output spread
   With 2/2 um NMOS in the reference, ``idac`` varied by 5 % (one sigma) over 20 seeds.
   4/4 um devices give 3.6 %.

Series resistor segments
   Four rhigh segments in series for QB's base link gave "singular matrix" warnings at
   their inner nodes during the operating point. One resistor of four times the length
   replaced them.

pSD gaps in the DAC array
   Each PMOS unit of the DAC brought its own pSD, and units placed 0.6 um apart left 0.24 um
   gaps between them, against the kit's 0.31 um (pSD.b, 68 violations). One pSD rectangle now
   covers each row of units and the row of switches.

Emitter resistors against the npn
   The EXTBlock of the rsil emitter resistors sat 0.24 um from the npn13G2's pSD, against
   0.31 um (EXTB.c). The resistors moved 0.2 um away.

Via2 with no Metal2 under it
   The ``lin_en`` gate drop ended in Via2 cuts where no Metal2 bus line ran (V2.c1). The drop
   now cuts only where it lands on a bus line.

Open base nets in LVS
   After a change to the layout script, the Via1 landings under RBB and RNB were drawn as
   Metal1 that no longer touched the resistors' terminals, so ``base_a`` and ``base_b`` were
   open. The landing now grows the terminal's Metal1 down to the via.

ibias shorted to vss
   With a larger XCF and a smaller XCC, tried while checking that the script follows the
   schematic's sizes, XCF's top-plate landing fell on the far substrate tie's via stack. That
   shorted ``ibias`` to vss and dropped XCF from LVS. XCC is now centred on the base drop and
   the landing is placed from the tie, with the DAC to its right.

Two-tone reads not settled
   A 60 ns record read IIP3 0.23 dB high at tt, and reads at ss_cold still moved by 0.1 dB
   after 250 ns. The gate bias behind RB (70 to 100 ns) relaxes after the tones start, and the
   drift of the fundamentals leaks into the IM3 bins one bin away. RB is now 3 kohm of rppd,
   the record lengths come from the long run of ``design/long.toml``, and every read checks two
   windows (``doc/settling.rst``).

DC sweep of the ports blind to QA
   QB's emitter returns to ``s`` like QA's, so a sweep of ``s`` moves ``ibias`` and QA's base
   with it and QA's current never changes. The sweep now drives ``g`` with QA's base pinned to
   follow it.

Sweep pick far from the map
   The input stage alone misses the cascode's swing, the coils, the tank and the mixer's gate,
   so the code whose swept coefficients gave the best IIP3 was up to 7 codes (5.8 dB) from the
   map's best. The swept third-order term is now the basis of a sideband model calibrated by
   three two-tones, whose pick matched the map at all seven corners of the long run.

Trim optimum at the end code when cold
   The pair needs about 3 uA of DAC current at the cold corners and 23 to 30 uA at tt and the
   hot ones, while the constant-gm unit only moves from 1.6 to 4.3 uA, so the best code fell to 0
   and 1. A half-unit offset sink in place of the base unit moved every corner's best code into
   2 to 11.

Three-quarter-unit sink broke monotonicity
   The first offset sink took 0.75 of a unit but delivered about 0.9 through the real mirror,
   leaving a step of 0.04 to 0.09 LSB from code 0 to code 1. The half-unit sink gives 0.36 to
   0.43 LSB.

Faster base_a settling cost IIP3
   Halving RBB lost 0.7 dB of IIP3 at tt, because it ties QA's base to the 200 uV beat on
   ``ibias``. A smaller XCC on top of that lost 1.4 dB. Both stay as they were.

Floor read over two windows
   With two windows the first caught the tones' switch-on and cut ``floor_margin_db`` from 93 to
   11 dB. Nothing rectifies at -60 dBm, so the floor run keeps one window.

Reset check passing on X
   The first testbench of ``trim_reg`` set ``rst_n`` low in its declaration, which gives no
   falling edge, so neither the register nor the reference model was reset before the first
   clock edge. The check compared X with X through ``!==`` and passed. An unknown expected
   word now counts as a failure, and the testbench asserts ``rst_n`` 1 ns after the start.

Model with a linear cascode
   The first model took M1 and QA as polynomials in v_gs and v_be and the cascode as a linear
   transconductance. M2's own square law cancels most of the input stage's second-order current
   at casc, so the linear cascode left a beat of 0.56 mV on casc where the transistors show
   18 uV, and the model read 4.4 to 4.8 dBm at tt and code 10 against 7.31 dBm. A cascode
   polynomial in its v_gs alone did no better, because out swings five times as far as casc.
   M2 is now a polynomial in its v_gs and v_ds, swept with casc and out held.

Model without M1's drain terms
   The sweep of the first cut let casc follow the cascode's DC curve, so M1's polynomial held
   that curve's share of its drain dependence. At RF casc swings 40 % further (19.3 mV per tone
   against 13.7 mV), as M2's drain conductance couples out into casc. M1 is now a polynomial in
   v_gs and v_ds from a grid with casc held, and its body effect enters through eta.

Self-heating in the DC sweep
   With M1, M2 and QA swept on their own, the model's best code at tt fell two codes low (8
   against 10), and the model read 1.4 dB above the transistors there. The npn's self-heating
   follows a DC sweep and not the tones, and a heated sweep reads QA's third-order term 3 to 6 %
   high (codes 8 to 15 at tt). The sweeps now hold every npn's thermal node at ambient.

Model with linear capacitances
   With every capacitance linear, the model read 1.2 to 1.3 dB above the transistors at every code
   from 6 up, with the quadrature part of the worse sideband a quarter short. Runs on the
   schematic core that replaced one device at a time by its model moved IIP3 at code 10 by 0.8 dB
   (M1) and 0.7 dB (M2), and adding the replaced device's charges from a capacitance grid brought
   M2's replacement within 0.05 dB of the transistors. The model now carries the charges of M1
   and M2 to the third order, and reads 0.24 dB above the transistors at tt.

Capacitances read through 1 F
   The AC runs first drove the inner nets through 1 F. The source's current is then the
   difference of two nearly equal voltages times a huge admittance, and casc's capacitance came
   out in steps of 13 fF across the grid. The drive is now 1 uF.

Charges in a B-source after the first transient
   While trying charges, a B-source with ``ddt()`` gave the right current in the first transient
   of an ngspice session and a wrong one in the next, so a deck of several codes read well at its
   first code only. The charges are in the Verilog-A module, whose ``ddt`` holds from run to run.

Sweep deck out of memory in CI
   The model's sweep deck runs some 900 analyses, and ngspice keeps every plot with all of the
   extracted core's vectors. One run grew to 6.6 GB, and in the clean-clone CI run of commit
   a14ab27 the kernel killed the sweeps of four parallel runs at tt, so ``iip3``, ``iip3_held``
   and ``model_agreement`` gave no value. The deck now destroys each plot once its file is
   written, and the bench at tt then ran with no memory warning.

Input tank centred on the corners' midpoint
   On the extracted core, with Lg 7.60 nH, C_T 1.78 pF and R_Q 134 ohm, both tanks sat on the
   midpoint of their ss_cold and ff resonances (S11 minima at 2.369 and 2.510 to 2.520 GHz,
   gain peaks at 2.351 and 2.528 to 2.534 GHz). The gain held 12.10 dB at ss_cold, but S11
   there reached -13.50 dB at 2.48 GHz. The input's real part is 35 ohm at ss_cold and 47 to
   49 ohm at the ff corners, so ss_cold tolerates the least reactance. Lg is now 7.30 nH, which
   puts the input 2 % above the midpoint, and C_T 1.74 pF moves the output 1 % above it, for
   -14.30 dB and 12.35 dB at ss_cold, with the ff corners at -15.34 dB or better. These runs
   of the ``wide`` and ``ac`` benches were made on top of commit 2816599.

Centred output tank cost IIP3
   After the retune the transistors at tt read 5.91 dBm at code 10 (sidebands 5.91 and
   8.94 dBm) against 7.31 dBm before, in ``signoff sim`` of the ``iip3`` bench on commit
   23cb838. The model at code 10, run on copies of that run's model deck with one change at a
   time, read 7.56 dBm with the old tanks and 6.18 dBm with the new ones, 7.23 dBm with R_Q
   alone raised, 7.46 dBm with Lg alone at 7.30 nH and 6.60 dBm with C_T alone at 1.74 pF.
   Raising the output tank by Ld in place of C_T cost about the same (6.30 dBm), so the loss
   follows the output tank's frequency and not the part. Each 1 % that the output moves up
   costs the worse sideband about 0.3 dB. Leaving the output lower and raising R_Q further
   instead recovers under 0.5 dB: C_T 1.90 pF with R_Q 146 ohm read 6.66 dBm, with 12.02 dB
   at ss_cold. The centred tank stays, because the gain aim at ss_cold needs it and the
   intercept still meets its row with 10 dB to spare.

DAC law from a degenerated copy of the core
   The first DAC reference with its own law took a flat current from one NMOS on ``nbias``
   with rsil in its source, and subtracted it from copies of the core's current. That current
   follows the core's overdrive, the square root of its current, so the process and the supply
   enter the two terms differently. In a sizing deck with the outputs held, a law of 0.2 at
   -40 C and tt became below zero at ss_cold and 0.36 at ff_cold, the opposite of what each
   corner's held code needs. The flat current now comes from a whole copy of the core with rsil
   in place of rppd. The sizing deck's runs were not kept.

DAC law subtracted at the DAC's input
   Three copies of XMN1 sank from ``idac`` and two PMOS copies of the flat reference fed it.
   The NMOS drains follow the supply there while XMN1's does not, so the law at -40 C moved
   from 0.23 at 1.08 V to 0.39 at 1.32 V at ss_cold (0.13 to 0.27 at ff_cold), and ff_cold read
   0.27 against the 0.23 its held code allows. The terms now meet at the NMOS diode XMDIFF,
   each copy with its drain near that of the device it copies, and a mirror of XMDIFF feeds
   ``idac``. The law then moves by 0.05 over the same supply range at ss_cold. The sizing deck's
   runs were not kept.

Mismatch of the DAC law
   With the rising term taken from the core itself, the law at -40 C spread by 0.078 (one
   sigma, 20 seeds) at ss_cold and 0.091 at ff_cold, and the 0.5 um PMOS mirrors of the core
   and the flat reference gave 0.044 each. The law takes its rising term from a reference of
   its own, whose NMOS have four times the core's area and whose PMOS are 40/4 um. The spread
   is now 0.022 and 0.027 (``dac_law`` with 20 seeds on commit e1e4e0b, where one ff_cold seed
   leaves 51 mV of V_DS margin).

Subtracting mirror out of saturation
   With XMDIFF at 4/4 um, ``diff`` sat at 0.26 V at ff_cold, where the difference is 1.4 uA,
   and left XMSUB1 67 mV of V_DS margin. At 2/8 um the top of the range failed instead, with
   XMADD1 at 16 mV at ss_hot. At 4/12 um the tightest margins are 100 mV (XMSUB1, ff_cold) and
   116 mV (XMADD1, ss_hot) in ``dac_law`` on commit e1e4e0b. At the ss_bcs_hot crossing XMADD1
   keeps 45 mV.

Held code too far from the cold optimum (kept: the rising and flat references)
   The law of three rising references less two flat ones reads 0.28 of its 27 C value at
   ss_cold, 0.12 at ff_cold, 1.62 at ss_hot and 1.94 at ff_hot (``dac_law`` on commit e1e4e0b,
   schematic ``bias_ref`` with the extracted core). The held code then lands on the best code
   or near it at every corner. ``iip3_held`` on the same commit reads 6.14 dBm at ss_cold
   (held 8, best 6), 5.56 dBm at ff_cold (held 9, the best code), 0.76 dBm at ss_hot (held 8,
   best 7) and 2.06 dBm at ff_hot (held 9, best 6). The hot corners stay below the 4 dBm aim,
   because their best codes read only 0.77 and 2.12 dBm. With the constant-gm unit the held
   code read 1.39 dBm at ss_cold and 0.60 dBm at ff_cold (CI run of 6add9a8, before the tanks
   moved). The law rests on the ratio of rsil to rppd, which the kit's resistor corners move
   by 4 to 5 %, and the difference magnifies that about threefold. At the crossings the law at
   -40 C reads 0.09 (ss_bcs_cold) and 0.32 (ff_wcs_cold), and the held code reads 1.24 dBm
   (code 11) and 3.22 dBm (code 9) there, which meets ``iip3_held`` but not the aim. A law
   that follows the resistor corners less would need a pair of resistors whose ratio the kit
   holds tighter, and none was tried.

Lower IM3 sideband out of the pair's reach
   With the tanks recentred the lower sideband set the intercept at tt (5.91 dBm at code 10,
   the upper 8.94 dBm), and the model's lower sideband moved by only 0.12 dB from code 8 to 13.
   The experiments of the IM3 sidebands record found no single source. M1's v_gs v_ds cross
   term and the pair's base-current beat on QA's base were the largest shares, and what they
   leave lies nearly in quadrature with QA's third-order current returned to ``s``. Three fixes
   were tried. An ideal short at the beat on QA's base (transistors, code 10) read 7.34 and
   7.77 dBm, but it needs about 1 uH and cannot be built. A larger XCC, which ties the base's
   beat to ``g``, read 6.61 dBm with 1 pF more and 6.90 dBm with 3 pF more in the model, with the
   lower sideband still the worse by over 4 dB, so it was not built. Returning QA's and QB's
   emitters to a tap 40 % down Ls read 11.64 dBm at code 6 in the model and 11.21 dBm on
   transistors (sidebands 11.21 and 13.34 dBm, ``signoff sim`` of ``iip3`` at tt on the tree of
   commit daed922), and is kept.

Held-code aim at the hot corners
   The aim of at least 4 dBm with the held code is met at tt and at both cold corners, and
   missed at ss_hot and ff_hot in every one of three attempts, because there the best code
   itself reads below 4 dBm. With the constant-gm unit and the first tanks the held code read
   1.39 dBm at ss_hot (code 7) and 2.20 dBm at ff_hot (code 10), against best codes of 1.66 and
   2.22 dBm (CI run of 6add9a8). With the DAC reference's own law it read 0.76 and 2.06 dBm
   (best codes 0.77 and 2.12 dBm, ``signoff sim`` on commit e1e4e0b). With the law and the
   pair's emitters on the tap of Ls together it reads 1.14 dBm at ss_hot (code 5, best code 7
   at 1.34 dBm) and 3.45 dBm at ff_hot (code 6, best code 7 at 3.55 dBm), in ``signoff sim`` of
   ``iip3`` and ``iip3_held`` at every corner on commit b3eb1f2. At 85 C the sidebands of the
   best code lie within 0.11 dB of each other, so the shortfall is not an imbalance of the
   sidebands, and no law of the DAC's current can lift the held code above the best code. The
   row stays pending with its best figure.

A start-up that waits on its stack after en
   In power-down the start-up's sense node is held at vdd, so when ``en`` rises the weak stack
   has to pull it down before XMSTART conducts, and the core began to conduct only about 150 ns
   after ``en`` at tt. Holding sense low instead, with a switch in XMSTART's supply, brought
   ``ilna`` within 1 % at 406 ns in place of 451 ns, because the slow part is XMOUT's gate on
   ``pbias``, not the stack. The same change stopped the 1 ms supply ramp at ss_cold with a
   time step too small in QA (``signoff sim`` of ``startup`` on the schematic, tree of
   eeab491 with the change), so it was taken out. Turn-on is read from the gain in the
   ``function`` bench and reads 367 ns at tt and 527 ns at ss_hot on the schematic.

The pair's bias after en
   The DAC reference's output is three rising cores less two flat ones, so each core must
   settle to about 0.2 % before the difference is within 1 %. Its long devices (PMOS 40/4 um,
   NMOS 8/8 um) give each core a node time constant of about 30 ns, and QA's bias reached 1 %
   of its final value 1204 to 1586 ns after ``en`` on the schematic (``pair_on_ns`` of the
   ``startup`` bench on the tree of eeab491), against 273 to 628 ns for ``ilna``. QA's bias
   barely moves the gain, so the turn-on row reads the gain, the measure the plan names first.
   Making the cores faster would shrink their devices and raise the law's mismatch, so the
   pair's time is printed and given in the datasheet, and the IIP3 of the first 1.6 us after
   ``en`` is not specified.

LNA bias output drawn with wide fingers
   To cut the extracted netlist's device count, XMOUT was drawn as eight fingers of 90 um. The
   ``startup`` bench's operating point at tt then read 0.43 uA at ``ilna`` in place of 360 uA,
   with the bias reference extracted and on the schematic alike (``signoff sim`` of
   ``startup`` through ``signoff/bias_ref.toml`` on a tree that was not committed). The kit's
   PMOS model loses current per micron above about 12 um a finger. A single finger at L 0.5 um
   and V_SG 0.41 V carries 0.51 uA/um at 10 um, 0.49 at 15 um, 0.27 at 20 um and 0.0006 at
   90 um (a sweep of single ``sg13_lv_pmos`` fingers at tt), and at L 4 um and V_SG 0.45 V it
   still carries 9 % less at 20 um than at 10 um. The fingers therefore stay near 10 um, and the
   count comes down through the current density instead. XMP1 and XMP2 now run at 1 uA/um on
   single fingers of 9.9 um, and XMOUT has 37 fingers in place of 72. The 37th makes up for two
   changes at tt. XMP2 carries 9.76 uA in place of 9.94 uA, and at its higher V_SG its drain
   (``pbias``, 0.744 V) sits within 3 mV of XMOUT's (``ilna``, 0.741 V), where it sat 45 mV
   above before. XMOUT then carries 361.5 uA against 360.4 uA with 72 fingers, and 36 fingers
   would give about 352 uA. The IP's supply current stays within 0.35 % of the 72-finger design
   at every corner. These figures come from the ``power`` bench through
   ``signoff/arete_linear.toml`` (core extracted, bias reference on the schematic) at every
   corner on commit 3a2800a, whose schematics are those of 09f70d5, and on 52a47e2, with the
   currents read from copies of the tt decks with a sense source in each mirror's drain. The
   dummies beside the mirrors are now gates on field oxide, which extract as no transistor. The
   extracted bias reference holds 98 MOS devices (37 of them XMOUT's) and 12 resistors in place
   of 149 (72 of them XMOUT's and 14 dummies), in ``signoff run`` of ``signoff/bias_ref.toml`` on
   commits c8d2b1b and f0ce067. The DAC reference's PMOS, 40 um in two fingers, work at 20 um a
   finger, where the model already reads low, and are left as they were.

Reference started by its own wiring
   With ``startup_dead`` applied (XMSTART's gate on vdd) and the first layout of the bias
   reference extracted, ``startup_fast`` read 1.00 at ss_cold, so the fault went uncaught. With
   the reference on the schematic it read 2.9e-5, and the extracted netlist without its wiring
   capacitance read 3.4e-5. During the 100 ns ramp ``pbias`` follows vdd, and the tracks of
   ``nbias`` and ``pbias`` ran side by side, 29 fF apart. With the rail's track moved between
   them ``nbias`` still saw 40 fF from ramping nets, most of it from the DAC reference's gates
   (19 fF from ``nflat``). That reference started first through its own wiring and then lifted
   ``nbias``, and the fault still read 1.00. Every NMOS mirror gate now lies beside a quiet net
   (vss, a resistor's node, ``ilna`` or ``idac``) in the tracks, trunks and lanes, and ``nbias``
   couples at most 5.1 fF to any net that ramps. The fault then reads 1.5e-4 at ss_cold, and
   the clean tree 1.00 (``signoff sim`` of ``startup`` at ss_cold on commit aef9817 and on a
   copy of it with the patch, through a configuration outside ``signoff/`` that lists the core
   and the bias reference with their layouts). The DAC reference still starts on the 100 ns
   ramp through its wiring before the core runs (``dac_fast_ratio`` 0.9999 under the fault).
   Redrawn for the single-finger mirror, with XMOUT in the mirror's row, ``nbias`` lies beside
   ``ilna`` and couples at most 4.3 fF to a net that ramps (``pbias``). The fault then reads
   1.7e-3 at ss_cold and the clean tree 1.00, with ``dac_fast_ratio`` 0.9995 under the fault (the
   same runs on commit c8d2b1b).

A tone through turn-on in every function run
   To read turn-on from the gain, the ``function`` bench ran its tone from 100 ns, before ``en``
   rose at 120 ns, to the end of a 1.2 us record, where it had run from 800 ns to 1 us before.
   The bench runs at every corner in both ``arete_linear`` and ``active_core``, and in the
   clean-clone run of ``.ci/run`` on commit ee54efe none of ``active_core``'s five runs had
   finished after the 30 minutes that ``signoff`` allows a run. The whole CI run was stopped
   after 50 minutes. The gain's window needs only the tanks rung up, so the function bench's
   tone now starts at 930 ns, 20 ns before its window, and at tt its gain read 13.992 dB with the
   tone from 930 ns and from 800 ns alike (``signoff sim`` of ``function`` at tt, extracted
   leaves, tree of ee54efe with the change). Turn-on has a bench of its own, ``turn_on``, which
   runs in ``arete_linear`` only. With a continuous tone from ``en`` to 800 ns after it, one run
   at ss_hot took 614 s at the default truncation error (1387 s at ``trtol=1``, on a busier
   machine), both reading 615.57 ns, and the gain there still moved 0.09 dB over the last 100 ns.
   The tone now comes in bursts of 22 ns every 100 ns, with the final gain read 1.7 us after
   ``en``, when the gain has come to rest within 0.05 dB. On the tree of commit ee54efe with the change, ``signoff
   sim`` of ``turn_on`` read 490 ns at tt and ss_cold and 690 ns at ss_hot, each in about 200 s,
   and the gain at ss_hot rose 0.17 dB between 820 ns and 1.7 us.

Trim code read a hair below 8
   The ``dac`` bench steps its codes in one dc sweep, with behavioural sources that turn the
   sweep's voltage into the select bits. In the clean-clone run of ``.ci/run`` on commit 08721d4
   (extracted bias reference) ``dac_monotonic`` read about zero at five of the 20 seeds at
   ss_cold, and at seed 3 the sweep stopped at code 8 with QB's model failing to converge. One
   source rounded the code onto a node, and the bits were taken from that node. At code 8 the
   node came out a hair below 8, so the bits read 0111 and the selects' lower bits nearly 2 in
   place of 1: code 8 gave exactly code 7's current, or a state that could not be solved. A
   shunt of 1e12 ohm on every node, a larger gmin, an op of its own for each state and a sweep in
   quarter steps each moved the failures to other seeds. Each select now rounds the sweep's
   voltage within its own expression. All 20 seeds then converge at ss_cold, with the least step
   at 0.298 LSB, and tt reads as before, 0.380 to 0.433 LSB (``signoff sim`` of ``dac`` at both
   corners on the tree of 08721d4 with the change).

Input and output side by side in the matching network
   The first drawing of ``lna_match`` set C_IN's column 0.8 um from the column of C_T and C_O.
   Extraction put 3.3 fF between ``out`` and ``rfin``, where the TopMetal1 plates faced each
   other across 2.5 um, and 1.6 fF between ``gin`` and ``rfout``. That path carried the output
   back to the input: Rollett's K fell from 26.5 to 1.76 at tt and 1.61 at ff_hot, and S11 at tt
   rose from -17.7 to -16.4 dB (clean-clone runs of ``.ci/run`` on commit d43843f, with the
   network on the schematic, and on a924cbf). A vss strip on Metal5 and TopMetal1 now runs
   between the two columns, from the vss rail to the top edge.
   No coupling between the input's nets and the output's is left in the extraction, and K reads
   26.5 at tt and at least 20.3 at every corner, with the gain at 14.05 dB at tt and 12.20 dB at
   ss_cold (``signoff sim`` of ``sparam`` and ``ac`` at each corner, tree of commit 9459f91 with
   the strip).

Tied dummies in every transient
   The CI run of commit 9459f91 failed after 1975 s, and a clean-clone run of ``.ci/run`` on it,
   alone on the machine, failed too: at ss_cold the ``iip3``, ``iip3_held`` and ``p1db`` benches
   had not finished after the 30 minutes that ``signoff`` allows a run, and ``arete_linear``
   took 1925 s. The configurations' runs all start together and share the 8 cores, so each long
   run ends near the time of the whole: the CPU time of the benches, about 8 x 1700 s, had
   reached the time-out. Two causes took most of it.
   The extracted core held 64 PMOS dummy fingers of the DAC array, each tied to vdd on every
   terminal and each a PSP instance in every transient. They are now gates on field oxide, as in
   the bias reference, and the extracted core holds 269 devices in place of 333. With the
   dummies removed by hand from the extracted netlist of a ``signoff sim`` run of ``function``
   at tt on the tree of commit 9459f91, the deck took 69 s in place of 86 s and read the same
   gain to 0.1 mdB; with the redrawn array, ``signoff sim`` of
   ``function`` at tt took 93 s in place of 109 s and read 14.184 dB both ways (tree of commit
   24fe946 with and without the change). The other cause was ``p1db``'s tolerance: its
   large-signal tones took steps of the truncation error at the configuration's reltol of
   1e-4, which the two-tones need for an IM3 80 dB under the tones. At 1e-3 the bench took 474 s
   of CPU in place of 837 s at tt and 695 s in place of 1194 s at ss_cold, and the compression
   points moved by 0.008 and 0.03 dB (``signoff sim`` of ``p1db``, tree of commit 24fe946).

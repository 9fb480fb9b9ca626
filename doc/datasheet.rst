Arete-Linear datasheet
======================

Arete-Linear is a 2.4 GHz low-noise amplifier IP for the receiver of a Bluetooth radio, on IHP
SG13G2 at 1.2 V. It takes the antenna signal from a 50 ohm source and drives the gate of one
transistor of a double-balanced mixer's input pair. The amplifier is an inductively
degenerated cascode on ``sg13_lv_nmos``. An emitter-degenerated ``npn13G2`` pair sits across
the input device and cancels its third-order transconductance, which sets the input IP3. The
cancellation holds only in a narrow window of the npn's bias, so a 4-bit current DAC trims that
bias, and a trim register holds the code and the pair's enable. A constant-gm reference biases
both the input device and the DAC.

Design
------

.. code-block:: text

                        lna_match (drawn)               active_core (drawn)
    rfin --C_IN-- gin --[Lg]-- g ----------------------- M1 gate        M1 drain = casc -- M2 (gate at vdd) -- out
                               |                         s --[0.4 Ls]-- tap --[0.6 Ls]-- vss                    |
                               +--C_C-- QA base          QA collector = casc                vdd --[Ld]-- out, C_T and R_Q on out
                                        QA emitters --R_u-- tap                             out --C_O-- rfout --> mixer gate
    en --> bias_ref (drawn) --ilna--> MB (M1 replica, 1:26) --RB--> g
           bias_ref (drawn) --idac--> trim_dac (t3..t0, lin_en) --ibias--> QB (QA replica, 1:2) --RBB--> QA base
    trim_reg (clk, rst_n, we, d) --> t3..t0, lin_en

QA sees nearly the same gate-source swing as M1, because its base is coupled to M1's gate and
its emitters return to a tap 40 % of the way down Ls. Its third-order term has the opposite sign
to M1's, and the two cancel at one value of QA's current. On the tap QA's drive gains part of
the source's swing, so its third-order current can also meet the part of the lower IM3
sideband that it could not reach from ``s``, and both sidebands fall together
(``doc/sidebands.rst``, a modified derivative superposition after Aparin and Larson). QB mirrors the DAC's current into QA two to one. Code c
gives c - 0.5 DAC units of 2.5 uA at tt (a half-unit offset sink takes the rest), so codes 0 and
1 leave the pair off or nearly so, and the code that cancels best moves with process and
temperature.

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - contents
     - view simulated
   * - ``active_core``
     - input device M1 (130 um, L 0.13 um), cascode M2, bias replica MB and the 3 kohm gate
       resistor RB, the npn pair (QA of two unit emitters, replica QB), the trim DAC
     - extracted from its layout (capacitance)
   * - ``bias_ref``
     - constant-gm beta multiplier with start-up, the ``ilna`` mirror, the DAC's reference
       with its own temperature law and start-up, and the power-down switches with the NMOS
       that clamps ``ilna`` to vss while ``en`` is low
     - extracted from its layout (capacitance)
   * - ``lna_match``
     - input DC block C_IN, tank capacitor C_T, de-Q resistor R_Q, output coupling C_O, supply
       bypass
     - extracted from its layout (capacitance)
   * - coils
     - Lg 7.30 nH, Ls 0.39 nH (tapped 0.156 nH below ``s``) and Ld 2 nH, each with a series
       resistance for Q = 10 at 2.44 GHz, outside the drawn core
     - lumped models
   * - ``trim_reg``
     - the 5-bit trim register
     - RTL in Icarus, and the stock OpenROAD flow

Ports
-----

.. list-table:: Ports of the amplifier (``arete_lna``)
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``rfin``
     - in
     - RF input from a 50 ohm source, DC-blocked by C_IN
   * - ``rfout``
     - out
     - to the mixer's gate through C_O. The mixer biases its own gate.
   * - ``t3``, ``t2``, ``t1``, ``t0``
     - in
     - trim code of the npn bias, ``t3`` is the MSB
   * - ``lin_en``
     - in
     - high turns the npn pair on, low turns the DAC off
   * - ``en``
     - in
     - high is on, low is power-down. It comes from the radio's sequencer, not from the trim
       register, and the benches drive it through 1 kohm with 100 ps edges.
   * - ``vdd``
     - supply
     - 1.2 V nominal
   * - ``vss``
     - ground
     -

The trim pins are driven by the trim register (``rtl/trim_reg.sv``) at the levels of ``vdd``.
The register loads all five bits from ``d`` on a rising edge of ``clk`` while ``we`` is high, so
the DAC moves to a new code in one step. ``rst_n`` is asynchronous and active low.

.. list-table:: Ports of the trim register (``trim_reg``)
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - in
     - clock, 50 MHz in the flow, rising edge
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``we``
     - in
     - write enable, high loads ``d`` on the next rising edge of ``clk``
   * - ``d[4:0]``
     - in
     - new word, ``{lin_en, t3, t2, t1, t0}``
   * - ``t[3:0]``
     - out
     - to the amplifier's ``t3`` to ``t0``
   * - ``lin_en``
     - out
     - to the amplifier's ``lin_en``

.. list-table:: The trim register's word
   :header-rows: 1

   * - bit
     - field
     - reset value
     - function
   * - 4
     - ``lin_en``
     - 1
     - pair on
   * - 3 to 0
     - ``t``
     - 1000 (code 8)
     - trim code

The flow constrains the inputs and outputs with 4 ns of external delay in the 20 ns period.

Operating conditions
--------------------

The IP works from 1.08 to 1.32 V and from -40 to 85 C. Sign-off runs five corners, which pair
slow transistors with low supply and the kit's worst-case passives and HBT, and fast ones with
high supply and the best-case ones.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - MOS
     - supply
     - temperature
     - resistors, capacitors, HBT
   * - ``tt``
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ``ss_cold``
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ``ss_hot``
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ``ff_cold``
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ``ff_hot``
     - ff
     - 1.32 V
     - 85 C
     - bcs

The RF benches drive ``rfin`` from an EMF through 50 ohm (at 290 K in the noise bench) and load
``rfout`` with one gate of a Gilbert mixer's input pair, whose other gate is AC-grounded. The
load holds the mixer's input devices (40 um, L 0.13 um, 1 mA each), its tail, its gate bias and
a switching quad with the LO held static. The S-parameter bench takes the IP alone between two
50 ohm ports. The trim pins are fed through 1 kohm with 100 ps edges.
IIP3 is read from two tones of equal available power at 2.44 and 2.46 GHz, from the worse IM3
sideband, and it is referred to the available power of one tone.

Each block's shortest bench was also run once outside sign-off at the crossings that the ranges
allow (slow and cold, fast and hot at 1.08 V, and passives against transistors), and every row
that those benches judge was met there (``doc/crossings.rst``).

Results
-------

.. list-table:: Runs behind the figures
   :header-rows: 1

   * - run
     - what was run
     - commit
     - date
   * - CI
     - ``bash .ci/run`` on a clean clone with an empty HOME, which gave SIGNOFF PASS for
       ``active_core``, ``bias_ref``, ``lna_match`` and ``arete_linear``
     - b834830
     - 2026-12-25
   * - levels
     - ``make levels``: the best code at tt with tones of -35, -30 and -25 dBm, the pair off and
       the -60 dBm floor, outside CI; the two-tone plot comes from it
     - b834830
     - 2026-12-25
   * - CI of a924cbf
     - as CI, with the first drawing of ``lna_match``, before the vss strip between its columns
     - a924cbf
     - 2026-12-25
   * - CI of d43843f
     - as CI, before ``bias_ref`` and ``lna_match`` were drawn
     - d43843f
     - 2026-12-24
   * - cost
     - one 60 ns two-tone at tt through ``design/cost.toml`` (core drawn) and
       ``design/cost_drawn.toml`` (every leaf drawn), outside CI
     - ee54efe
     - 2026-12-25
   * - wide
     - ``make wide``: gain and S11 from 1.8 to 3.2 GHz on the extracted core, outside CI
     - 23cb838
     - 2026-12-24
   * - DAC law
     - ``signoff sim`` of ``dac_law`` in ``design/dacref.toml`` at every corner, outside CI
     - e1e4e0b
     - 2026-12-24
   * - map
     - ``make map-fault`` and then ``make map``: the model's IIP3 at every code and corner, the
       transistors at each pick, and the map at tt with ``dac_msb_short``
     - ad99466
     - 2026-12-24

Every analog bench of ``arete_linear`` simulates the three drawn cells, ``active_core``,
``bias_ref`` and ``lna_match``, extracted from their layouts (capacitance), with the coils, the
wires between the cells and the mixer load on the schematic. The table calls that "extracted".
The ``function`` row of ``signoff/active_core.toml`` judges
the same extracted core with DRC and LVS. Typical is the tt figure, and where a row takes codes
0 and 15 both the typical and the worst figure are the worse of the two. The trim code of the
IIP3 rows is picked on the model and every IIP3 figure is read on transistors; only
``model_agreement`` compares the model's own figure.

.. list-table:: Specification rows and the project's aims
   :header-rows: 1
   :widths: 18 12 12 14 16 12 10 6

   * - row
     - limit
     - aim
     - typical
     - worst corner
     - status
     - netlist
     - run
   * - gain, EMF to mixer gate, 2.40 to 2.48 GHz, codes 0 and 15
     - at least 10 dB
     - at least 12 dB
     - 14.05 dB
     - 12.20 dB (ss_cold)
     - met, aim met
     - extracted
     - CI
   * - noise figure at 2.44 GHz, codes 0 and 15
     - at most 4.5 dB
     - at most 1.9 dB at tt
     - 1.72 dB
     - 2.14 dB (ss_hot)
     - met, aim met
     - extracted
     - CI
   * - S11, 2.40 to 2.48 GHz, codes 0 and 15
     - at most -7 dB
     - at most -14 dB
     - -17.2 dB
     - -14.54 dB (ff_hot)
     - met, aim met
     - extracted
     - CI
   * - Rollett K, 0.1 to 10 GHz, codes 0 and 15
     - at least 1
     -
     - 26.5
     - 20.3 (ff_hot)
     - met
     - extracted
     - CI
   * - \|Delta\|, 0.1 to 10 GHz, codes 0 and 15
     - at most 1
     -
     - 0.973
     - 0.976 (ss_cold)
     - met
     - extracted
     - CI
   * - IIP3 at the best code (``iip3_best``)
     - at least -4 dBm
     - at least 10 dBm at tt
     - 11.48 dBm (code 6)
     - 1.49 dBm (ss_hot, code 7)
     - met, aim met
     - extracted
     - CI
   * - IIP3 at the held code (``iip3_held``)
     - at least -6 dBm
     - at least 4 dBm
     - 11.48 dBm (code 6)
     - 1.28 dBm (ss_hot, code 5)
     - met, aim missed at ss_hot and ff_hot
     - extracted
     - CI
   * - IM3 sideband balance, \|lower - upper\| intercept at the best code
     - none
     - at most 3 dB at tt
     - 1.56 dB
     - tt only
     - aim met
     - extracted
     - CI
   * - supply power, code 15, pair on
     - at most 16 mW at tt
     - at most 11.5 mW at tt
     - 10.66 mW
     - tt only
     - met, aim met
     - extracted
     - CI
   * - cancellation gain, IIP3 at the best code less IIP3 with the pair off (stretch)
     - at least 6 dB at tt
     -
     - 10.55 dB
     - tt only
     - met
     - extracted
     - CI
   * - input P1dB at 2.44 GHz, codes 0 and 15 (stretch)
     - at least -18 dBm
     -
     - -10.98 dBm
     - -11.80 dBm (ss_hot)
     - met
     - extracted
     - CI
   * - model agreement, model IIP3 against transistors at the best code
     - at most 1.5 dB at tt
     -
     - 0.10 dB (model 11.58, transistors 11.48 dBm, code 6)
     - tt only
     - met
     - model and extracted
     - CI
   * - smallest DAC step through the npn mirror, 20 fixed seeds
     - at least 0.1 LSB
     -
     - 0.383 LSB
     - 0.266 LSB (ff_cold, seed 5)
     - met
     - extracted
     - CI
   * - reference current after a 100 ns supply ramp, share of its on state
     - at least 0.95
     -
     - 1.00
     - 1.00 (every corner)
     - met
     - extracted
     - CI
   * - reference current after a 1 ms supply ramp, share of its on state
     - at least 0.95
     -
     - 1.00
     - 1.00 (every corner)
     - met
     - extracted
     - CI
   * - function at tt, transient gain from power-up at the reset code (``function_tt``)
     - at least 10 dB
     -
     - 14.18 dB
     - tt only
     - met
     - extracted
     - CI
   * - function at every corner (``function``)
     - at least 10 dB
     -
     - 14.18 dB
     - 12.42 dB (ss_cold)
     - met
     - extracted
     - CI
   * - supply current with ``en`` low, settled, mixer on its own supply (``pd_current_tt``, ``pd_current``)
     - at most 1 uA at tt, 5 uA at every corner
     -
     - 0.036 uA
     - 0.95 uA (ff_hot)
     - met
     - extracted
     - CI
   * - turn-on, ``en`` rising to the gain within 0.5 dB of its final value (``turn_on``)
     - at most 1000 ns
     -
     - 490 ns
     - 690 ns (ss_hot)
     - met
     - extracted
     - CI
   * - reference current 2.9 us after ``en`` rises with the supply up, share of its on state (``startup_en``)
     - at least 0.95
     -
     - 1.00
     - 1.00 (every corner)
     - met
     - extracted
     - CI
   * - function on the drawn core (``active_core``, with DRC and LVS)
     - at least 10 dB
     -
     - 14.38 dB
     - 12.59 dB (ss_cold)
     - met
     - extracted core
     - CI
   * - trim register testbench failures (``logic_bench``), 110 checks
     - 0
     -
     - 0
     - no corners
     - met
     - RTL
     - CI
   * - outputs unknown after reset (``logic_reset``)
     - 0
     -
     - 0
     - no corners
     - met
     - RTL
     - CI
   * - routing violations of the register's flow (``flow_route``)
     - 0
     -
     - 0
     - flow corners
     - met
     - flow
     - CI
   * - worst slack at the flow's slow corner, 5 % derate (``flow_slack_slow``)
     - at least 0 ns
     -
     - 0.466 ns (hold)
     - flow corners
     - met
     - flow
     - CI
   * - worst slack at the flow's fast corner, 5 % derate (``flow_slack_fast``)
     - at least 0 ns
     -
     - 0.194 ns (hold)
     - flow corners
     - met
     - flow
     - CI

Every row of the specification is met at every corner. The aims are the project's own
stretch rows beyond the specification, and they gate nothing. One is missed: with the held
code the IIP3 reads 1.28 dBm at ss_hot and 3.38 dBm at ff_hot against 4 dBm, because there
even the best code reads only 1.49 and 3.47 dBm with both sidebands within 0.1 dB. No law of
the DAC's current can reach the aim at those corners (``doc/failures.rst``). The power-down
rows are the project's own and binding.

The supply current in the power row is 8.89 mA. In the ``function`` bench the trim register's
RTL runs under ``d_cosim`` from its reset at power-up and drives the trim pins through 1 kohm
with 100 ps edges, and the IP starts in power-down with ``en`` raised at 120 ns. The slow flow
corner is the standard cells' 1.08 V, 125 C library and the fast one the 1.32 V, -40 C library,
and both worst slacks are hold slacks. The planted faults were each caught in the CI run:
``reset_value`` (reset to 0) by ``logic_bench`` with 9 failures of the 110 checks,
``dac_msb_short`` by ``dac_monotonic`` (-0.137 LSB at ff_cold), ``startup_dead`` by
``startup_fast`` (1.7e-3 at ss_cold, on the extracted reference), ``pd_clamp_polarity`` by
``pd_current`` (8.23 uA at ff_hot), and ``layout_tie`` by the LU.b check of ``make rules``.

Rollett's K reads 26.5 at tt and 20.3 at ff_hot with the matching network extracted. The
network's first drawing, with its input column 0.8 um from its output column, coupled the
output back to the input, and K read 1.76 at tt and 1.61 at ff_hot (CI run of a924cbf). A vss
strip on Metal5 and TopMetal1 between the columns took that coupling out of the extraction.
\|Delta\| stays at 0.97.

At the best code at tt the two IM3 sidebands are 7.3 and 5.1 uV at the mixer gate, 1.56 dB
apart in intercept, and with the pair off the IIP3 reads 0.94 dBm. The -35 and -25 dBm levels,
the IM3 slope and the -60 dBm floor are a record outside CI (``make levels``). In its run the
IIP3 at tt and code 6 was 10.53 dBm with tones of -35 dBm, 11.48 dBm with -30 dBm and 9.80 dBm
with -25 dBm, an IM3 slope of 3.14 dB/dB, and the IM3 with tones of -60 dBm lay 87.6 dB below
the IM3 that an IIP3 at the -4 dBm limit would give at -30 dBm.

The tanks are centred on the extracted core so that ss_cold, whose resonances sit lowest,
meets the gain and S11 aims. The wide sweep below (``make wide``, record of commit 23cb838,
outside CI, extracted core) shows the gain peak at 2.38, 2.46 and 2.56 GHz and the S11 minimum
at 2.42, 2.49 and 2.57 GHz at ss_cold, tt and ff_hot for code 0.

.. figure:: wide_sweep.png
   :alt: gain and S11 from 1.8 to 3.2 GHz

   Gain and S11 from 1.8 to 3.2 GHz at tt, ss_cold and ff_hot for codes 0 and 15, extracted
   core, written by ``design/wide.py`` from ``make wide`` on commit 23cb838.

Modes
-----

.. list-table:: Modes, supply current from ``vdd`` without the mixer (CI run)
   :header-rows: 1

   * - mode
     - ``en``
     - ``lin_en``
     - ``t[3:0]``
     - supply current at tt
     - behaviour
   * - normal
     - 1
     - 1
     - the held code
     - 8.89 mA at code 15
     - the pair cancels the input device's third-order term, and every row of the table applies
   * - after reset
     - 1
     - 1
     - 1000 (code 8)
     - as normal
     - normal operation at mid code until the held code is written
   * - pair off
     - 1
     - 0
     - any
     - 8.77 mA
     - the DAC is off and QA carries no current. IIP3 falls by the cancellation gain of the
       results.
   * - power-down
     - 0
     - any
     - any
     - 0.036 uA, at most 0.95 uA at any corner
     - the references, the DAC and the amplifier are off and ``ilna`` is clamped to vss

The normal and pair-off currents come from the ``power`` bench after power-up at code 15, and
the power-down current from the ``pd`` bench, whose mixer sits on a supply of its own. In the
pair-off mode only IIP3 at tt was read; its gain and noise figure were not simulated.

After ``en`` rises, with the supply up, the gain comes within 0.5 dB of its final value within
490 ns at tt and 690 ns at ss_hot, the slowest corner (``turn_on`` bench, read
from tone bursts every 100 ns, so each figure is an upper bound by up to 100 ns). ``ilna``
settles within 1 % in 305 to 681 ns, but QA's bias takes 1379 to 2027 ns after ``en``, because the
DAC reference's cores settle slowly (``startup`` bench, ``ilna_on_ns`` and ``pair_on_ns``). QA's
bias barely moves the gain, but the IIP3 of the first 2.1 us after ``en`` is not
specified.

Trim
----

Production trim chooses one code per die at 27 C and 1.2 V and then holds it over supply and
temperature. The procedure is:

1. Power up at 27 C and 1.2 V. The register resets to code 8 with the pair on.
2. For each candidate code, write ``{1, code}`` with ``we`` high over one rising edge of ``clk`` and
   read IIP3 with two tones as in the operating conditions.
3. Write the code with the highest IIP3 and hold it.

The register does not keep the code over a reset, so the system must store the held code and
write it again after every assertion of ``rst_n``.

The ``iip3_held`` bench follows the same procedure in simulation. It picks the code at 27 C and
1.2 V of the corner's own process and passives, then reads IIP3 with that code at the corner.
The ``iip3`` bench finds the best code at the corner itself. Both pick the code on the
Verilog-A model of the amplifier, fitted in the same run to DC sweeps of the extracted input
stage, and read only the picked code on transistors.

.. list-table:: Best and held codes in the CI run
   :header-rows: 1

   * - corner
     - model's pick
     - IIP3 there, model
     - IIP3 there, transistors
     - held code
     - IIP3 at the held code
   * - tt
     - 6
     - 11.58 dBm
     - 11.48 dBm
     - 6
     - 11.48 dBm
   * - ss_cold
     - 5
     - 6.41 dBm
     - 7.20 dBm
     - 5
     - 7.20 dBm
   * - ss_hot
     - 7
     - 1.35 dBm
     - 1.49 dBm
     - 5
     - 1.28 dBm
   * - ff_cold
     - 7
     - 8.59 dBm
     - 7.76 dBm
     - 6
     - 7.26 dBm
   * - ff_hot
     - 7
     - 4.00 dBm
     - 3.47 dBm
     - 6
     - 3.38 dBm

The DAC's reference has a temperature law of its own, three constant-gm cores on rppd less two
on rsil, so that the held code stays within two codes of the best code at every corner. Its
current at the corner over its current at 27 C and 1.2 V of the same process reads 0.28 at
ss_cold, 0.12 at ff_cold, 1.62 at ss_hot and 1.94 at ff_hot (run "DAC law", ``bias_ref`` on the
schematic). The law rests on the ratio of rsil to rppd, which the kit's resistor corners move,
and ``doc/crossings.rst`` gives the held code at the crossings.

Model
-----

``model/arete_lna.va``, compiled with OpenVAF, is a polynomial transconductor: the current of
M1, of the cascode M2 and of the npn pair, each as a polynomial to the fifth order in its
controlling voltages, with the charges of M1 and M2 to the third order. ``model/arete_lna.sp``
places these in the amplifier's linear network, with the coils, the matching network and the
mixer load unchanged, so that the model keeps the feedback through Ls and the gate-drain
capacitance and the beat on the bias nodes. Every coefficient comes from DC sweeps and AC runs
of the extracted core made by the same bench at the same corner; nothing is carried from one
bench or corner to another. ``doc/model.rst`` describes the model, its sweeps and the search.

The ``iip3`` bench runs the model's two-tone at -30 dBm per tone for all 16 codes, picks the
best, and reads that code on transistors. In the CI run the model read 11.58 dBm at code 6 at tt
and the transistors 11.48 dBm, so ``model_agreement`` is 0.10 dB against its limit of 1.5 dB.
The model places the npn pair's emitters on the tap of Ls, as the IP does.

IIP3 map
--------

The first table is the model's IIP3 at every code and corner in the CI run, extracted core
(dBm, each corner's pick in bold), and the figure plots it with the transistors' reads at
the best and the held code. The peak at tt is sharp, and the hot corners are nearly flat from
code 5 to 10.

.. list-table:: Model's IIP3 at every code, CI run
   :header-rows: 1

   * - corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - tt
     - 0.9
     - 1.5
     - 3.1
     - 4.9
     - 7.0
     - 9.6
     - **11.6**
     - 10.7
     - 9.4
     - 8.5
     - 8.0
     - 7.7
     - 7.5
     - 7.4
     - 7.4
     - 7.4
   * - ss_cold
     - 0.6
     - 1.0
     - 2.5
     - 4.3
     - 6.1
     - **6.4**
     - 5.2
     - 3.9
     - 2.9
     - 2.1
     - 1.5
     - 1.1
     - 0.7
     - 0.4
     - 0.1
     - -0.1
   * - ss_hot
     - -1.2
     - -0.8
     - -0.1
     - 0.5
     - 0.9
     - 1.2
     - 1.3
     - **1.4**
     - 1.3
     - 1.2
     - 1.1
     - 0.9
     - 0.8
     - 0.6
     - 0.5
     - 0.3
   * - ff_cold
     - 3.1
     - 3.3
     - 4.0
     - 4.8
     - 5.8
     - 6.9
     - 8.0
     - **8.6**
     - 8.2
     - 7.4
     - 6.5
     - 5.8
     - 5.1
     - 4.5
     - 4.0
     - 3.6
   * - ff_hot
     - 0.8
     - 1.2
     - 2.1
     - 2.8
     - 3.4
     - 3.7
     - 4.0
     - **4.0**
     - 4.0
     - 3.9
     - 3.8
     - 3.6
     - 3.5
     - 3.3
     - 3.1
     - 2.9

.. figure:: code_map.png
   :alt: IIP3 against trim code at every corner

   The model's IIP3 against trim code at each corner (lines), with the transistors at the best
   code (circles) and at the held code (squares), extracted core, written by ``doc/plots.py``
   from the CI run.

``make map`` reads every code on long transistor records beside the model's map, and
``make map-fault`` gives the map at tt with the planted fault ``dac_msb_short``. Both were last
run on commit ad99466, before the tanks were centred and the tap was placed, and their record
stays in ``doc/model_map.rst`` and ``doc/model_map.png`` as the map of that tree. On it the
model's pick was the code that the earlier transistor search found at all five corners, and
under ``dac_msb_short`` every code from 8 up read like the clean code one below it.

Layout
------

Three leaf cells are drawn, each by a short script in ``layout/`` that takes its devices and nets
from the block's schematic, and each with a LEF abstract. All three were DRC and LVS clean, and
extracted, in the CI run, and ``make rules`` (LU.b and the wide-metal spacing)
passed on each.

.. list-table:: Drawn cells, areas as ``signoff`` reports them
   :header-rows: 1

   * - cell
     - size
     - area
   * - ``active_core``
     - 173 by 88 um
     - 15,168 um2
   * - ``bias_ref``
     - 150 by 148.7 um
     - 22,302 um2
   * - ``lna_match``
     - 125.2 by 134.8 um
     - 16,877 um2

The npn pair's emitters leave the active core on a port of their own, ``tap``, for the tap of
Ls. M1 is laid out as fingers with MB beside it and dummies at its ends, QA's units sit beside
QB in one orientation, and the DAC's units form a common-centroid array with dummy gates on
field oxide. In
``bias_ref`` MN1 sits in the middle of MN2A to MN2D, and MP1 beside MP2 on single fingers, in
rows with dummies, with XMOUT in the mirror's row and the start-up and power-down devices apart
over the resistors. In ``lna_match`` ``rfin`` faces the pad, ``gin`` and ``out`` the coils, and
``rfout`` the mixer, with a vss strip between the input's column and the output's. The coils and the wires between the cells stay schematic, with estimated
loads in ``ip/arete_lna.sp``.

.. figure:: layout.png
   :alt: layout of active_core
   :width: 100%

   The active core, drawn by ``layout/plot.py`` from ``build/gds/active_core.gds``. M1 and M2
   are on the left, the npn pair and its capacitors in the middle, and the DAC on the right.

.. figure:: layout_bias_ref.png
   :alt: layout of bias_ref
   :width: 80%

   The bias reference, drawn by ``layout/plot.py`` from ``build/gds/bias_ref.gds``.

.. figure:: layout_lna_match.png
   :alt: layout of lna_match
   :width: 70%

   The matching network, drawn by ``layout/plot.py`` from ``build/gds/lna_match.gds``.

In the CI run of 6add9a8 the flow placed the trim register as 30 standard cells besides fill
(five flip-flops, seven gates, two inverters, twelve timing-repair buffers and four clock
cells), 479 um2 in a 100 by 100 um core on a 140 by 140 um die, with no routing violations.
The CI run of d43843f reports the same 479 um2 and the same slacks.

Plots
-----

The plots are written by ``doc/plots.py`` (``make datasheet RUN=... NOISE_RUN=...
LEVELS_RUN=...``) from the records of the runs named in each caption: the CI run, and for the
two-tone plot the levels run.

.. figure:: ac_gain.png
   :alt: gain against frequency

   Gain from the source EMF to the mixer gate over the band at tt and ss_cold, the worst corner,
   for codes 0 and 15, extracted cells. CI run.

.. figure:: ac_s11.png
   :alt: S11 against frequency

   S11 over the band at tt and ff_hot, the worst corner, for codes 0 and 15, extracted cells. CI run.

.. figure:: noise_figure.png
   :alt: noise figure against frequency

   Noise figure from 1 to 4 GHz at tt and ss_hot, the worst corner, for codes 0 and 15, with the
   band shaded, extracted cells. CI run.

.. figure:: two_tone.png
   :alt: output and IM3 against input level

   Fundamental and IM3 at the mixer gate against the power of each tone at tt and code 6, with
   the slope-1 and slope-3 lines through the -30 dBm read meeting at the intercept. The cross is
   the IM3 read with -60 dBm tones (the numerical floor), and the triangle the IM3 with the pair
   off, extracted cells. Levels run, whose reads at -30 dBm and with the pair off equal the CI
   run's.

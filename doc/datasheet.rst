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

                        lna_match                       active_core (drawn)
    rfin --C_IN-- gin --[Lg]-- g ----------------------- M1 gate        M1 drain = casc -- M2 (gate at vdd) -- out
                               |                         s --[0.4 Ls]-- tap --[0.6 Ls]-- vss                    |
                               +--C_C-- QA base          QA collector = casc                vdd --[Ld]-- out, C_T and R_Q on out
                                        QA emitters --R_u-- tap                             out --C_O-- rfout --> mixer gate
    bias_ref --ilna--> MB (M1 replica, 1:26) --RB--> g
    bias_ref --idac--> trim_dac (t3..t0, lin_en) --ibias--> QB (QA replica, 1:2) --RBB--> QA base
    trim_reg (clk, rst_n, we, d) --> t3..t0, lin_en

QA sees nearly the same gate-source swing as M1, because its base is coupled to M1's gate and
its emitters return to a tap 40 % of the way down Ls. Its third-order term has the opposite sign
to M1's, and the two cancel at one value of QA's current. The tap gives QA's drive a small phase
lead on M1's, which lets QA's third-order current also cancel the part of the IM3 that M1's
second-order products leave in quadrature, so both IM3 sidebands fall together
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
     - constant-gm beta multiplier with start-up, the ``ilna`` mirror, and the DAC's reference
       with its own temperature law and start-up
     - schematic
   * - ``lna_match``
     - input DC block C_IN, tank capacitor C_T, de-Q resistor R_Q, output coupling C_O, supply
       bypass
     - schematic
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
       ``active_core`` and for ``arete_linear``, in 1657 s on 8 cores
     - 6add9a8
     - 2026-12-24
   * - map
     - ``make map-fault`` and then ``make map``: the model's IIP3 at every code and corner, the
       transistors at each pick, and the map at tt with ``dac_msb_short``
     - ad99466
     - 2026-12-24

Every analog bench of ``arete_linear`` simulates the active core extracted from its layout, with
``bias_ref``, ``lna_match``, the coils and the mixer load on the schematic. The table calls
that "extracted core". Because part of the netlist is schematic, ``signoff`` prints these rows
as "met on the schematic". The gain, noise figure and S11 rows are specified on the extracted
layout, and the parts outside the core have no layout. The rows specified on the schematic are
met on this more complete netlist. The ``function`` row of ``signoff/active_core.toml`` judges
the same extracted core with DRC and LVS. Typical is the tt figure, and where a row takes codes
0 and 15 both the typical and the worst figure are the worse of the two. The trim code of the
IIP3 rows is picked on the model and every IIP3 figure is read on transistors; only
``model_agreement`` compares the model's own figure.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 18 14 14 20 14 12 8

   * - row
     - limit
     - typical
     - worst corner
     - status
     - netlist
     - run
   * - gain, EMF to mixer gate, 2.40 to 2.48 GHz, codes 0 and 15
     - at least 10 dB
     - 13.31 dB
     - 10.93 dB (ss_cold)
     - met
     - extracted core
     - CI
   * - noise figure at 2.44 GHz, codes 0 and 15
     - at most 4.5 dB
     - 1.83 dB
     - 2.27 dB (ss_hot)
     - met
     - extracted core
     - CI
   * - S11, 2.40 to 2.48 GHz, codes 0 and 15
     - at most -7 dB
     - -18.5 dB
     - -12.4 dB (ss_cold)
     - met
     - extracted core
     - CI
   * - Rollett K, 0.1 to 10 GHz, codes 0 and 15
     - at least 1
     - 29.2
     - 22.5 (ff_hot)
     - met
     - extracted core
     - CI
   * - \|Delta\|, 0.1 to 10 GHz, codes 0 and 15
     - at most 1
     - 0.972
     - 0.975 (ss_cold)
     - met
     - extracted core
     - CI
   * - IIP3 at the best code (``iip3_best``)
     - at least -4 dBm
     - 7.31 dBm (code 10)
     - 1.66 dBm (ss_hot, code 11)
     - met
     - extracted core
     - CI
   * - IIP3 at the held code (``iip3_held``)
     - at least -6 dBm
     - 7.31 dBm (code 10)
     - 0.60 dBm (ff_cold, code 10)
     - met
     - extracted core
     - CI
   * - supply power, code 15, pair on
     - at most 16 mW at tt
     - 10.56 mW
     - tt only
     - met
     - extracted core
     - CI
   * - cancellation gain, IIP3 at the best code less IIP3 with the pair off (stretch)
     - at least 6 dB at tt
     - 5.95 dB
     - tt only
     - missed, gates nothing
     - extracted core
     - CI
   * - input P1dB at 2.44 GHz, codes 0 and 15 (stretch)
     - at least -18 dBm
     - -10.59 dBm
     - -11.13 dBm (ff_hot)
     - met
     - extracted core
     - CI
   * - model agreement, model IIP3 against transistors at the best code
     - at most 1.5 dB at tt
     - 0.26 dB (model 7.56, transistors 7.31 dBm, code 10)
     - tt only
     - met
     - model and extracted core
     - CI
   * - smallest DAC step through the npn mirror, 20 fixed seeds
     - at least 0.1 LSB
     - 0.377 LSB
     - 0.329 LSB (ss_cold, sample 14)
     - met
     - extracted core
     - CI
   * - reference current after a 100 ns supply ramp, share of its on state
     - at least 0.95
     - 1.00
     - 1.00 (every corner)
     - met
     - extracted core
     - CI
   * - reference current after a 1 ms supply ramp, share of its on state
     - at least 0.95
     - 1.00
     - 1.00 (every corner)
     - met
     - extracted core
     - CI
   * - function at tt, transient gain from power-up at the reset code (``function_tt``)
     - at least 10 dB
     - 13.62 dB
     - tt only
     - met
     - extracted core
     - CI
   * - function at every corner (``function``)
     - at least 10 dB
     - 13.62 dB
     - 11.45 dB (ss_cold)
     - met
     - extracted core
     - CI
   * - function on the drawn core (``active_core``, with DRC and LVS)
     - at least 10 dB
     - 13.62 dB
     - 11.45 dB (ss_cold)
     - met
     - extracted core
     - CI
   * - trim register testbench failures (``logic_bench``), 110 checks
     - 0
     - 0
     - no corners
     - met
     - RTL
     - CI
   * - outputs unknown after reset (``logic_reset``)
     - 0
     - 0
     - no corners
     - met
     - RTL
     - CI
   * - routing violations of the register's flow (``flow_route``)
     - 0
     - 0
     - flow corners
     - met
     - flow
     - CI
   * - worst slack at the flow's slow corner, 5 % derate (``flow_slack_slow``)
     - at least 0 ns
     - 0.466 ns (hold)
     - flow corners
     - met
     - flow
     - CI
   * - worst slack at the flow's fast corner, 5 % derate (``flow_slack_fast``)
     - at least 0 ns
     - 0.194 ns (hold)
     - flow corners
     - met
     - flow
     - CI

One row is not met. The stretch row ``cancellation_gain`` reads 5.95 dB against its limit of
6 dB at tt, with the pair off at 1.36 dBm and the best code at 7.31 dBm. It gates nothing. At the
best code the two IM3 sidebands are 17.9 and 5.3 uV at the mixer gate, and the worse one sets
the intercept 5.3 dB below the better one (``doc/settling.rst``).

The supply current in the power row is 8.80 mA. In the ``function`` bench the trim register's
RTL runs under ``d_cosim`` from its reset at power-up and drives the trim pins through 1 kohm
with 100 ps edges. The slow flow corner is the standard cells' 1.08 V, 125 C library and the
fast one the 1.32 V, -40 C library; both worst slacks are hold slacks. The planted faults were
each caught in the CI run: ``reset_value`` (reset to 0) by ``logic_bench`` with 9 failures of the
110 checks, ``dac_msb_short`` by ``dac_monotonic`` (-0.043 LSB at ss_cold), ``startup_dead`` by
``startup_fast`` (2.8e-5 at ss_cold), and ``layout_tie`` by the LU.b check of ``make rules``.

At tt and code 10 the IIP3 reads 7.04 dBm with tones of -35 dBm and 6.90 dBm with tones of
-25 dBm, an IM3 slope of 3.03 dB/dB. The IM3 read with tones of -60 dBm, which bounds the
numerical floor, lies 90 dB below the IM3 that an IIP3 at the -4 dBm limit would give at
-30 dBm.

Modes
-----

.. list-table:: Modes
   :header-rows: 1

   * - mode
     - ``lin_en``
     - ``t[3:0]``
     - behaviour
   * - normal
     - 1
     - the held code
     - the pair cancels the input device's third-order term, and every row of the table applies
   * - after reset
     - 1
     - 1000 (code 8)
     - normal operation at mid code until the held code is written
   * - pair off
     - 0
     - any
     - the DAC is off and QA carries no current, which saves their share of the supply current.
       IIP3 falls by the cancellation gain of the results.

The pair-off mode is only characterised for IIP3 at tt. Its supply power, gain and noise
figure were not simulated.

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
     - 10
     - 7.56 dBm
     - 7.31 dBm
     - 10
     - 7.31 dBm
   * - ss_cold
     - 3
     - 9.66 dBm
     - 10.81 dBm
     - 7
     - 1.39 dBm
   * - ss_hot
     - 11
     - 1.78 dBm
     - 1.66 dBm
     - 7
     - 1.39 dBm
   * - ff_cold
     - 2
     - 6.10 dBm
     - 5.76 dBm
     - 10
     - 0.60 dBm
   * - ff_hot
     - 8
     - 2.44 dBm
     - 2.22 dBm
     - 10
     - 2.20 dBm

The held codes are 10 for tt and ff and 7 for ss. The cold corners need far less DAC current than
the others, and ss_cold's peak is sharp, so it loses most by the held code.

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
best, and reads that code on transistors. In the CI run the model read 7.56 dBm at code 10 at tt
and the transistors 7.31 dBm, so ``model_agreement`` is 0.26 dB against its limit of 1.5 dB. At
tt the sweeps took 66 s, the model's 16 codes 91 s and the transistor deck at the pick (four
records of 160 ns and the 60 ns floor) 480 s, with the other benches sharing the machine.

IIP3 map
--------

The map below is the model's IIP3 at every code and corner, from ``make map``, with the
transistors' IIP3 at each corner's pick. The model's pick was the code that the earlier
transistor search found (climbing until the best code had both neighbours read, CI run of
7ea3cdb) at all five corners. The model is within 0.34 dB of the transistors at four corners,
and 1.16 dB below them at ss_cold, where the peak is sharpest. The second table is the map at
tt with the planted fault ``dac_msb_short``, under which every code from 8 up reads like the
clean code one below it.

.. include:: model_map.rst

.. figure:: model_map.png
   :alt: IIP3 against trim code at every corner

   The model's IIP3 against trim code at each corner (lines), the transistors' IIP3 at each
   corner's pick (circles), and the model at tt with ``dac_msb_short`` (dashed), written by
   ``design/map.py`` from ``make map`` and ``make map-fault`` on commit ad99466.

Layout
------

The active core (``active_core``) measures 173 by 88 um, an area of 15,168 um2 as ``signoff``
reports it, and was DRC and LVS clean in the CI run of 6add9a8. ``layout/core.py`` draws it
from the kit's device cells. M1 is laid out as fingers with MB beside it and dummies at its
ends, QA's units sit beside QB in one orientation, and the DAC's units form a common-centroid
array with dummies. ``bias_ref``, ``lna_match`` and the coils are not drawn.

.. figure:: layout.png
   :alt: layout of active_core
   :width: 100%

   The active core, drawn by ``layout/plot.py`` from ``build/gds/active_core.gds``. M1 and M2
   are on the left, the npn pair and its capacitors in the middle, and the DAC on the right.

In the CI run of 6add9a8 the flow placed the trim register as 30 standard cells besides fill
(five flip-flops, seven gates, two inverters, twelve timing-repair buffers and four clock
cells), 479 um2 in a 100 by 100 um core on a 140 by 140 um die, with no routing violations.

Plots
-----

The plots are written by ``doc/plots.py`` (``make datasheet RUN=... NOISE_RUN=...``) from the
records of the runs named in each caption.

.. figure:: ac_gain.png
   :alt: gain against frequency

   Gain from the source EMF to the mixer gate over the band at tt and ss_cold, the worst corner,
   for codes 0 and 15. CI run of 6add9a8.

.. figure:: ac_s11.png
   :alt: S11 against frequency

   S11 over the band at tt and ss_cold, the worst corner, for codes 0 and 15. CI run of 6add9a8.

.. figure:: noise_figure.png
   :alt: noise figure against frequency

   Noise figure from 1 to 4 GHz at tt and ss_hot, the worst corner, for codes 0 and 15, with the
   band shaded. CI run of 6add9a8.

.. figure:: two_tone.png
   :alt: output and IM3 against input level

   Fundamental and IM3 at the mixer gate against the power of each tone at tt and code 10, with
   the slope-1 and slope-3 lines through the -30 dBm read meeting at the intercept. The cross is
   the IM3 read with -60 dBm tones (the numerical floor), and the triangle the IM3 with the pair
   off. CI run of 6add9a8.

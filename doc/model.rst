The Verilog-A model and the trim search
=======================================

The ``iip3`` and ``iip3_held`` benches pick the trim code on a model of the IP and run
transistors only at the code it picks. The model is the IP's own netlist with the drawn core
replaced by four polynomial devices in the core's linear network. Everything outside the core
stays as it is: ``lna_match`` with the kit's MIMs and de-Q resistor, the coils, the wire loads
of ``arete_lna`` and the mixer load on transistors. Every parameter comes from sweeps of the
extracted core made in the same bench run at the same corner, so nothing is carried between
benches or corners.

The model
---------

``model/arete_lna.va`` holds one module, ``transconductor``, compiled by ``make model`` with
OpenVAF into ``build/model/arete_lna.osdi``. Its current from drain to source is

.. math::

   i = \sum_{j + k \le 5} g_{jk}\, v^j w^k + c_m \frac{d v_{gs}}{dt},
   \qquad v = v_{gs} + \eta\, v_{bs} - v_0, \qquad w = v_{ds} - w_0,

about the operating point (v0, w0). Its gate, drain and source also carry charges towards the
bulk, each a polynomial of orders 2 and 3 in the gate-source and drain-source voltages. The
linear part of every charge is a plain capacitor of the netlist. The module uses ``ddt`` and
nothing else that acts in time.

``model/arete_lna.sp`` places four of them and the linear parts in the subcircuit
``arete_lna_model``:

.. list-table:: The devices of the model and where their parameters come from
   :header-rows: 1
   :widths: 18 40 42

   * - device
     - terms
     - sweep (``benches/dc_sweep.py``)
   * - M1
     - current in v_gs and v_ds to the fifth order, body effect eta, transcapacitance, gate,
       drain and source charges
     - gate and casc on a 21 by 17 grid of +-100 mV, QA's base held; capacitances on a 9 by 9
       grid of +-80 mV
   * - M2, the cascode
     - current in its v_gs and v_ds to the fifth order, transcapacitance, drain charge and the
       part of casc's charge that moves with out
     - casc and out on a 21 by 21 grid of +-75 and +-300 mV; capacitances on a 9 by 13 grid
       of +-80 and +-240 mV
   * - QA
     - collector and base currents in v_be to the fifth order, one set per code
     - QA's base over +-120 mV at every code, the gate and casc held
   * - QB
     - half of QA's currents, as it is one of QA's two units
     - none of its own
   * - linear network
     - capacitors between the core's nets g, s, casc, out, base, ibias, baseb and ground;
       RB, MB's resistance and its capacitance on ilna, RBB, 2 RBB
     - admittances among the eight nets at 2.44 GHz and at the 20 MHz beat, reset code

The gate sits at MB's voltage through RB, and the pair is fed by a DC source on ``ibias`` equal
to what QB and both base currents draw at the code's operating point. So the model's operating
point is the core's own, and its polynomials are used where they were fitted. The two tones
move the gate and casc by about 45 mV at their peaks and ``out`` by 200 mV, inside every fit.

The second-order terms are what the first cut of the plan left out. The beat current of M1
and QA flows through Ls and RB into the gate, QA's base current and QB's rectified current put
the beat on ``ibias`` and QA's base, and the charges and the cascode feed the 2f products back
to the gate. The model carries each of them, because its devices are nonlinear where the core
is and its network holds the core's capacitances and bias resistors.

The sweeps
----------

One ngspice deck holds every sweep and AC run, through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. It places the extracted core with ``bias_ref`` at its ports and holds the
inner nets ``casc`` and ``base_a`` through 1 mohm and 1 H, which are released at 1 Tohm to find
the core's own operating point. The AC runs drive the inner nets through 1 uF and read each
net's current. ``casc``, ``ibias``, ``base_b`` and ``ilna`` are read by name, and the deck finds
QA's base and the npn instances in the netlist, since extraction renumbers the devices.

Every npn13G2 is swept with its thermal node held at ambient. The kit's npn heats itself with a
thermal time constant of about 5 ns per unit, so a DC sweep follows the heating and the tones at
2.44 GHz do not. A self-heated sweep read QA's third-order term 3 % high at code 8 and 6 % high
at code 15 (tt), and moved the best code of an earlier model one code down. A transistor
two-tone at code 10 with the heating turned off in a copy of the netlist read 0.09 dB below the
one with it, so the model leaves the heating out.

``tools/model_params.py`` fits the grids with ``tools/coefficients.py``. A current takes the
Taylor coefficients of a polynomial of degree 7 by 6 (8 by 7 for M2) over the fit window, and a
charge is fitted with orders 2 to 4 of a polynomial whose two derivatives match the capacitances
read on its grid, less those at the operating point, and the model keeps orders 2 and 3. The
bench writes the parameters to ``model_params.sp`` and the input stage's coefficients per code
(M1 and QA with casc held, g0 to g5) to ``coefficients.csv`` beside its runs. The sweeps took 66
s at tt in CI (Cost in CI).

The sweeps run as four decks side by side, each from the core's own operating point at the reset
code: the admittances with the M1 and M2 grids, QA at every code, and each of the two
capacitance grids. The capacitance grids hold 396 AC runs, each with an operating point of its
own, and took 31 of the single deck's 50 s (``signoff sim`` of ``iip3`` at tt on commit 714b076,
extracted core, nothing else of the bench's running).

The trim search
---------------

The ``iip3`` bench runs the model's two-tone at -30 dBm per tone for all 16 codes in four decks
side by side, each on a 210 ns record, the longest code record of any corner (ss_cold's), with
the settling check of ``doc/settling.rst``. The model's transient costs 0.015 to 0.022 s per ns,
a thirtieth to a fortieth of the extracted core's. The model's best code goes to transistors
at this corner, with its own settling check. At tt the pair off runs at the same time, in a
deck of its own beside the pick's. The -35 and -25 dBm levels and the floor are read outside
CI by ``make levels`` (``two_tone.py --levels``). The bench prints the map (``model_code_NN_dbm``), the pick
(``model_code``), ``best_code``, ``best_dbm``, ``model_dbm`` and ``model_error_db``.

``iip3_held`` runs the sweeps and the model's map at 27 C and 1.2 V of the corner's process,
takes its pick, and reads that code on transistors at the corner (``held_dbm``). It runs no
transistor two-tone at the trim conditions.

Only the pick is read on transistors, and not its neighbours (``NEIGHBOURS`` in
``benches/two_tone.py`` turns them on). A two-tone on the extracted core costs about 0.65 s per
ns of record (``doc/settling.rst``, Cost in CI), some 100 s for tt's 160 ns, and reading two
neighbours would add over three minutes to each corner's bench. So ``best_dbm`` is the
transistors' IIP3 at the model's pick, and no run in CI shows that a neighbour reads higher on
transistors. The last CI run of the transistor search that the model replaced (commit 7ea3cdb),
which climbed until the best code read had both neighbours read, found the same codes as the
model's picks at all five corners: 10 at tt, 3 at ss_cold, 11 at ss_hot, 2 at ff_cold and 8 at
ff_hot.

Agreement
---------

The row ``model_agreement`` holds the model within 1.5 dB of the transistors at tt and the
best code. In ``make map`` (the run named below the table) the model read 7.56 dBm at code 10
and the transistors 7.31 dBm, 0.26 dB apart. The row is specified at tt only. At the other
corners the two were 0.12 dB (ss_hot), 0.22 dB (ff_hot), 0.34 dB (ff_cold) and 1.16 dB
(ss_cold) apart. At ss_cold the model reads 9.66 dBm against the transistors' 10.81 dBm. Its
peak there is the sharpest of the five (the map falls 4.7 dB from code 3 to code 4), so a small
error in the current at which the third-order terms cancel moves the height of the peak by
much more than it moves anywhere else on the map. The pick is right there all the same.

The map at every corner
-----------------------

``make map`` runs the ``iip3`` bench of ``design/map.toml`` at the five corners and writes the
table and the plot below with ``design/map.py``. Its rows have no limits: they carry the
model's IIP3 at each code into the run's values. The circles of the plot are the transistors'
IIP3 at each corner's pick. ``make map`` took 17 minutes with two workers, with ``make
map-fault`` running beside it.

The warm corners have broad peaks: at tt codes 9 to 11 lie within 0.03 dB, at ss_hot codes 10 to
12 within 0.02 dB, and at ff_hot codes 7 to 10 within 0.04 dB. The cold corners peak sharply at
low codes, 3 at ss_cold and 2 at ff_cold, where the pair needs far less current to cancel M1's
third-order term.

.. include:: model_map.rst

.. image:: model_map.png

The planted DAC fault
---------------------

``make map-fault`` runs the same bench at tt on a copy of the same commit with
``dac_msb_short`` applied (the MSB segment built from 7 units, so code 8 and up lose one unit).
The second table above sets its map beside the clean one. Codes 0 to 7 move by 0.01 dB at
most. Code 8 reads the same 7.29 dBm as code 7, 0.20 dB below the clean code 8, and every code
from 8 up reads within 0.02 dB of the clean code one below it. The model's pick moves from 10 to
11, and the transistors at code 11 read 7.31 dBm, the figure of the clean code 10. The fault is
caught by the row ``dac_monotonic`` in CI; the map under the fault is a recorded run and gates
nothing.

Cost in CI
----------

In the CI run of 6add9a8, with the other benches sharing the 8 cores, the ``iip3`` bench took
641 s at tt: 66 s of sweeps, 91 s for the model's 16 codes (4160 ns of record, 0.022 s per ns)
and 480 s for the transistor deck at the pick, whose four 160 ns records and 60 ns floor ran at
0.69 s per ns. At ss_cold it took 457 s: 169 s of sweeps, 90 s of model and 194 s of
transistors, which read the pick alone. The whole ``spec`` check of ``arete_linear`` took
1139 s and the whole CI run 1657 s.

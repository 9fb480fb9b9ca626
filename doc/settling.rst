Two-tone settling and the trim range
====================================

The ``iip3``, ``iip3_held`` and ``p1db`` benches run transients of the whole IP from its
operating point, with the tones switched on at time zero. Two tones rectify in QA and in M1,
so the bias nodes behind RB and RBB move after the tones start and relax with their own time
constants. A read taken before they settle is wrong, and on the first cut it was wrong by a
quarter of a dB at tt. This record covers how each read now checks its own settling, the long
run that sets the record lengths, the circuit changes that made those records short enough
for CI, the IM3 sidebands, the trim range over temperature, and the cost of it all in CI.

All figures are from the schematic with estimated wire loads unless a section says otherwise.

Why a read drifts
-----------------

The IIP3 read takes the last 50 ns of a record, which is one period of the 20 MHz beat, so
every tone and product falls on a DFT bin. The IM3 bins are then one bin away from the
fundamentals. A fundamental that still drifts by a few parts in 1e5 over the window leaks
into the neighbouring bin at about the level of the IM3 itself, which sits 74 dB below it at
tt. The leak turns with the window's end at the beat frequency, so the error of a read swings
with a 50 ns period while it decays. For example, on the first cut at tt and code 8, reads
of windows ending between 100 and 250 ns swung between 6.96 and 7.23 dBm around a settled
7.12 dBm, while the fundamentals moved by less than 0.001 dB.

The settling check
------------------

Every IIP3 read of the ``iip3`` and ``iip3_held`` benches reads the last window of its record
and the window before it, and the bench exits non-zero when the two worse-sideband IIP3s
differ by more than 0.1 dB. The ``p1db`` bench does the same on the gain, with windows of
25 ns (61 cycles of 2.44 GHz) and 0.05 dB. The benches print the largest difference as
``settle_db``. The run at -60 dBm that bounds the numerical floor gives no IIP3 and nothing
rectifies at that level, so it takes one window and no check.

Note that two windows one beat period apart see the leak at the same phase, so they agree
before the read has settled. The check catches a record that is far too short. The record
lengths themselves come from the long run below, which asks more of each read.

The long run
------------

``design/long.toml`` includes the locked limits and adds two benches and two corners. Its
``map`` bench sweeps the input stage, reads all 16 codes at -30 dBm, then the best code at
-35 and -25 dBm and the pair off, each on a record of 400 ns. Its ``p1db_long`` bench reads
nine levels from -40 to -6 dBm at codes 0 and 15 on records of 250 ns. For every read we step
the window's end through the record in 5 ns steps and find the earliest end after which every
read stays within 0.05 dB of the last one. A record that is still moving over its last 100 ns
fails the bench. The record length for CI is that settling time plus one window. The corners
``ss_trim`` and ``ff_trim`` are the ss and ff processes at 27 C and 1.2 V with their corners'
passives, where ``iip3_held`` chooses its code.

The run recorded here is ``signoff sim design/long.toml map --corner C`` and
``signoff sim design/long.toml p1db_long --corner C`` for every corner, on the working tree of
commit 0c1635b with the changes described below, on 2026-12-24.

.. list-table:: Settling in the long run, and the CI record lengths
   :header-rows: 1

   * - corner
     - slowest code read
     - slowest other read
     - records of codes, others
     - slowest gain read
     - P1dB record
   * - tt
     - 105 ns (code 9)
     - 110 ns (-35 dBm)
     - 160, 160 ns
     - 55 ns
     - 80 ns
   * - ss_cold
     - 160 ns (code 3)
     - 205 ns (-35 dBm)
     - 210, 260 ns
     - 85 ns
     - 110 ns
   * - ss_hot
     - 70 ns (code 15)
     - 70 ns (-25 dBm)
     - 120, 120 ns
     - 65 ns
     - 90 ns
   * - ff_cold
     - 110 ns (code 2)
     - 110 ns (-35 dBm)
     - 160, 160 ns
     - 50 ns
     - 80 ns
   * - ff_hot
     - 65 ns (several)
     - 70 ns (-35 dBm)
     - 120, 120 ns
     - 30 ns
     - 60 ns
   * - ss_trim
     - 120 ns (code 6)
     - not read in CI
     - 170 ns
     -
     -
   * - ff_trim
     - 75 ns (code 5)
     - not read in CI
     - 130 ns
     -
     -

The two-tone records never go below 100 ns, which two windows need. The small-signal levels
of the P1dB sweep (-40 and -36 dBm) take 60 ns at every corner. A corner that is not in the
tables, such as a crossing run from another configuration, takes the longest record and says
so on stderr.

The slowest reads are those near a sharp null of the IM3, where the residual is small and a
small drift weighs most. That is ss_cold, whose best code has a peak 3.5 dB high over one code
step, and its -35 dBm read.

The gate bias resistor
----------------------

On the first cut RB was 10 kohm of rhigh, as ``sizing/size.py`` gives it. With the 7 pF on the
gate (C_IN, the gate-source MIMs and XCC) its time constant was 70 ns at tt, and at ss_cold,
where rhigh reaches 14.5 kohm, it was over 100 ns. Reads at ss_cold were still moving by
0.1 dB after 250 ns. RB is now 3 kohm of rppd, which moves by 10 % over the corners where
rhigh moves by 45 %.

Runs of the two-tone deck at ss_cold and code 1 with RB swapped in place show the effect. Their
outputs were not kept.

.. list-table:: IIP3 read at ss_cold, code 1, less the settled read
   :header-rows: 1

   * - RB
     - window ending at 150 ns
     - 200 ns
     - 250 ns
   * - 10 kohm rhigh (first cut)
     - -0.18 dB
     - -0.15 dB
     - -0.11 dB
   * - 5 kohm rppd
     - -0.14 dB
     - -0.07 dB
     - -0.03 dB
   * - 3 kohm rppd
     - -0.06 dB
     - -0.02 dB
     - -0.01 dB

We also tried halving RBB and shrinking XCC, which settle base_a faster. Both cost IIP3. Halving
RBB took 0.7 dB off the best IIP3 at tt, because it ties QA's base more tightly to ``ibias``,
which carries a beat of 200 uV. A smaller XCC drives QA less, and with XCC at 12 um as well as
the halved RBB the best IIP3 at tt fell by 1.4 dB. Both stay as they were.

The lower RB costs noise figure and a little gain, and improves the match. ``signoff sim
signoff/arete_linear.toml noise`` and ``ac`` at every corner give:

.. list-table:: Cost of RB at 3 kohm
   :header-rows: 1

   * - figure
     - first cut
     - now
   * - NF at tt
     - 1.53 to 1.54 dB
     - 1.78 to 1.79 dB
   * - NF, worst corner (ss_hot)
     - 1.94 dB
     - 2.20 dB
   * - S11 at tt
     - -19.6 dB
     - -22.1 dB
   * - S11, worst corner (ff_hot)
     - -14.9 dB
     - -15.7 dB
   * - gain at tt
     - 13.94 dB
     - 13.64 dB
   * - gain, worst corner (ss_cold)
     - 11.81 dB
     - 11.51 dB

The IM3 sidebands
-----------------

Both benches print both sidebands at the chosen code, as the intercept of each
(``best_low_dbm``, ``best_high_dbm``) and as the IM3 at the mixer gate (``best_im3_low_uv``,
``best_im3_high_uv``). The first-cut figures come from the ``iip3`` bench as it is now, run on
the circuit of commit 0c1635b with records of 400 ns (500 ns at ff_cold, 700 ns at ss_cold).
The figures now come from the long run.

.. list-table:: Worse-sideband IIP3 and the IM3 at the mixer gate, at the best code
   :header-rows: 1

   * - corner
     - first cut: code, IIP3
     - low, high IM3
     - now: code, IIP3
     - low, high IM3
   * - tt
     - 7, 7.14 dBm
     - 19.8, 5.7 uV
     - 9, 7.55 dBm
     - 17.4, 4.6 uV
   * - ss_cold
     - 1, 8.08 dBm
     - 4.8, 12.4 uV
     - 3, 7.66 dBm
     - 8.0, 13.2 uV
   * - ss_hot
     - 9, 1.27 dBm
     - 65.6, 61.1 uV
     - 11, 1.51 dBm
     - 60.3, 56.1 uV
   * - ff_cold
     - 0, 5.81 dBm
     - 27.3, 20.8 uV
     - 2, 5.93 dBm
     - 25.6, 17.4 uV
   * - ff_hot
     - 6, 1.96 dBm
     - 69.6, 64.9 uV
     - 8, 2.35 dBm
     - 61.9, 58.2 uV

The worse sideband rose by 0.1 to 0.4 dB everywhere except ss_cold, which lost 0.4 dB to the
coarser code step at its sharp peak (next section). At tt the sidebands are still 11.5 dB
apart, against the 3 dB we aimed for.

We looked for the node that carries the envelope with runs at tt and code 8 that remove the
beat from one node at a time with ideal parts, which no design can use. Each lowered the low
sideband by about 1.5 dB and left the sidebands 10 to 13 dB apart.

.. list-table:: Ideal experiments at tt, code 8, reads of windows ending at 210 ns
   :header-rows: 1

   * - change
     - low, high IM3
   * - none
     - 19.9, 3.9 uV
   * - 1 uF from ``ibias`` to ground
     - 16.6, 3.9 uV
   * - 1 uF from ``g`` to QA's base
     - 16.7, 4.2 uV
   * - both
     - 15.1, 5.4 uV
   * - RB of 2 kohm
     - 16.2, 3.4 uV
   * - coils' loss shunted below 1 GHz
     - 16.4, 4.5 uV
   * - mixer load replaced by its linear input admittance
     - 41.5, 23.8 uV

The last row matters most. The mixer's gate cancels about half of the LNA's IM3 at this code,
and the LNA's own IM3 is only 5 dB asymmetric. Near the trim's optimum the low sideband is
almost all in quadrature with the fundamental, so no setting of QA's current takes it away,
while the high sideband nearly vanishes at code 9 (on the first cut's DAC). No one node of the core
carries the asymmetric part, and the kit-part changes we tried gained little. A larger XCF
(50 um) gained 0.13 dB at tt and stays out of the design for its area.

The trim range over temperature
-------------------------------

On the first cut the best code fell to 1 at ss_cold and 0 at ff_cold, the end of the range,
while tt needed 7 to 8 and the hot corners 6 to 9. Sweeps with an ideal DAC reference show
why: the DAC current that the pair needs runs from 3 uA at the cold corners to 23 uA at tt and
about 30 uA at the hot ones, while the DAC unit from the constant-gm reference only moves from
1.6 to 4.3 uA. A temperature coefficient that closes that gap would be close to T cubed below
27 C and flat above, which the ``idac`` branch of ``bias_ref``, a mirror of the reference's own
nodes, cannot give.

So the range is shifted instead. The base unit is gone, and an offset sink (one unit into an
NMOS diode of four, mirrored by two onto ``iout``) takes half a unit, so code c gives c - 0.5
units where it gave c + 1. Codes 0 and 1 now leave the pair off or nearly so. The smallest DAC
step through the real pair (the ``dac`` bench's ``min_step_lsb``) is 0.36 LSB at ss_cold and
0.40 LSB at tt, where the limit is 0.1.

.. list-table:: Best code at each corner, and the code held by ``iip3_held``
   :header-rows: 1

   * - corner
     - first cut
     - now
     - held now: code, IIP3
   * - tt
     - 7
     - 9
     - 9, 7.55 dBm
   * - ss_cold
     - 1
     - 3
     - 7, 0.83 dBm
   * - ss_hot
     - 9
     - 11
     - 7, 1.25 dBm
   * - ff_cold
     - 0
     - 2
     - 9, 0.44 dBm
   * - ff_hot
     - 6
     - 8
     - 9, 2.33 dBm

Every best code now lies in 2 to 11. The cold corners still sit low, and ss_cold's peak is
sharp enough that a step of one code costs 1.4 to 3.5 dB there. The held codes are 9 (tt),
7 (ss) and 9 (ff), from the ``ss_trim`` and ``ff_trim`` maps.

The DAC's reference has since been given a temperature law of its own (``bias_ref``), which
takes the DAC unit to 0.12 to 0.28 of its 27 C value at -40 C and 1.6 to 1.9 at 85 C. The
best codes now lie in 6 to 10 and each held code is within three codes of its corner's best.
The README has the figures.

Picking the code
----------------

This section records the search of the drawn core's first CI runs. The Verilog-A model has
since replaced it, and picks the code from its map of all 16 codes (``doc/model.rst``).

A DC sweep of the ports cannot see QA. QB's emitter returns to ``s`` like QA's, so when ``s``
is swept ``ibias`` and QA's base follow it one to one and QA's current does not change. The
sweep therefore drives ``g`` over +-120 mV with QA's base pinned to follow it, ``s`` and the
drain held, for all 16 codes, and fits g1 to g5 (degree 7 over +-80 mV) to the drain current.
The coefficients go to ``coefficients.csv`` beside the bench's runs. The extracted core must
keep QA's base under the label ``base_a`` for this, and the bench stops with that message if
it is missing.

The code whose coefficients alone give the highest IIP3 (``sweep_code``) is far from the
map's best at most corners. The sweep sees the input stage alone, while the whole circuit's
third-order term also holds the cascode's swing, the coils, the tank and the mixer's gate, and
at RF QA's term peaks at a lower current than in the DC sweep. So the bench uses the sweep
as a basis instead. Each sideband over its fundamental is taken as a + b G(code) + d code,
complex, where G is the sweep's third-order term at the -30 dBm amplitude. Two-tones at codes 2,
8 and 14 fix a, b and d. The model's best code (``fit_code``) and its neighbours are read, and
the search climbs until the best code read has both neighbours read.

.. list-table:: The picks against the full 16-code map of the long run
   :header-rows: 1

   * - corner
     - best code
     - sweep pick, loss
     - model pick, loss
     - two-tones at -30 dBm
   * - tt
     - 9
     - 2, 4.58 dB
     - 9, 0
     - 5
   * - ss_cold
     - 3
     - 1, 5.76 dB
     - 3, 0
     - 5
   * - ss_hot
     - 11
     - 12, 0.01 dB
     - 11, 0
     - 6
   * - ff_cold
     - 2
     - 0, 2.88 dB
     - 2, 0
     - 5
   * - ff_hot
     - 8
     - 3, 0.46 dB
     - 8, 0
     - 5
   * - ss_trim
     - 7
     - 3, 3.68 dB
     - 7, 0
     - 5
   * - ff_trim
     - 9
     - 2, 1.76 dB
     - 9, 0
     - 5

The CI bench at tt read 7.55 dBm at code 9, within 0.002 dB of the long run.

The P1dB sweep now takes five levels (-40, -36, -14, -11 and -8 dBm) where it took ten. At tt
it reads -10.68 dBm where the nine levels of the long run read -10.59 dBm, because it
interpolates across 3 dB.

Cost in CI
----------

One 60 ns and one 160 ns two-tone at tt and code 9, each in its own deck on one core, took
13.7 and 30.4 s on the schematic (0.17 s per ns) and 32.0 and 96.6 s on an extracted core
(0.65 s per ns). That core was drawn by the layout script of commit 0c1635b from the netlists
described here, without the new offset sink, which the script does not draw yet, and with a
label added on QA's base. The DC
sweep took 20 s and 54 s. Those runs come from a scratch configuration that listed the layout,
because ``signoff/arete_linear.toml`` does not list it yet.

.. list-table:: Transient per corner, and minutes on the extracted core at 0.65 s per ns
   :header-rows: 1

   * - corner
     - ``iip3``
     - ``iip3_held``
     - ``p1db``
   * - tt
     - 1340 ns, 15.4 min
     - 960 ns, 11.3 min
     - 720 ns, 7.8 min
   * - ss_cold
     - 1890 ns, 21.4 min
     - 1060 ns, 12.4 min
     - 900 ns, 9.8 min
   * - ss_hot
     - 1140 ns, 13.3 min
     - 970 ns, 11.4 min
     - 780 ns, 8.5 min
   * - ff_cold
     - 1340 ns, 15.4 min
     - 810 ns, 9.7 min
     - 720 ns, 7.8 min
   * - ff_hot
     - 1020 ns, 12.0 min
     - 770 ns, 9.2 min
     - 600 ns, 6.5 min

The ``iip3`` bench reads five codes at -30 dBm, two levels, the pair off and the floor (60 ns),
and ``iip3_held`` five codes at 27 C and 1.2 V and the held code at the corner. Both add the
sweep. On the extracted core ``iip3`` will take 12 to 21 minutes a corner, over the 10 minutes
we aim for, and ss_cold's records are what cost most. On the schematic the whole ``iip3`` bench
took 5 min 13 s at tt and 6 min 47 s at ss_cold.

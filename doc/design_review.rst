Design review
=============

The plan was reviewed before design work by readers who had no part in it, working
concrete cases by hand. A second round read the plan, the specification and the first cut
as built. Each fault is listed with its failing case, its severity, what was done and what
covers it now. Rows R7 to R11 are repairs that the review of the first cut asked for. Sizes
and epsilon come from ``sizing/sizes.txt`` (``make sizing``). The figures of R1 to R6 are from
the schematic, in the clean-clone CI run of commit f9279f0. The others name their own runs.
A third round read the stage-4 plan against the tree of commit 610feba (rows T1 to T5). T1 to
T3 concern the power-down mode and the drawn ``bias_ref`` and ``lna_match``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and code 15 the planned eight npn units could not reach M1's third-order
       term, so the best code would have stayed near -6 dBm.
     - high
     - QA's unit count and current range come from M1's epsilon in ``sizing/size.py``.
       On this kit M1's epsilon under its cascode is -0.106 + 0.013j A/V^3, far smaller than
       the plan's estimate, so the sizing gives N = 2. The estimate leaves out the coils, the
       tank and the mixer load, so the DAC unit of 2.5 uA is set from the whole circuit's code
       map at tt, which puts the optimum at code 8.
     - ``size.py`` prints epsilon and QA's g3 at codes 0 and 15. The ``iip3`` bench prints
       ``best_code`` and the codes it read, ``make long`` the 16-code map at every corner, and
       the ``dac`` bench QA's current at codes 0 and 15.
   * - R2
     - The search, the model and the confirmation read a3 at different levels, which near
       cancellation differ by more than a code step.
     - high
     - IIP3 is read at one level, two tones of -30 dBm each. The -35 and -25 dBm reads and
       the IM3 slope are printed beside it, and a -60 dBm run bounds the numerical floor.
     - ``tests/test_iip3.py`` (cubic and cubic plus quintic with known intercepts at each
       level); the ``iip3`` bench's ``iip3_m35_dbm``, ``iip3_m25_dbm``, ``slope`` and
       ``floor_margin_db`` at tt, and the long run's at every corner.
   * - R3
     - A planted fault that only scales QA's current is absorbed by the trim.
     - high
     - No such fault is planted. The circuit faults are ``dac_msb_short`` and ``startup_dead``.
     - The faults ``dac_msb_short`` (``dac_monotonic``) and ``startup_dead``
       (``startup_fast``, at ss_cold) in ``signoff/arete_linear.toml``, both reported caught
       by ``signoff run``. Under ``dac_msb_short`` the model's map at tt changes from code 8
       up (``make map-fault`` on ad99466, ``doc/model.rst``).
   * - R4
     - QA's base current through RBB broke the N:1 mirror at ss_hot and code 15.
     - medium
     - N RBB sits in QB's collector-base link (``XRNB``, twice ``XRBB`` for N = 2).
     - ``dac_monotonic`` on QA's collector current through the real ``npn_pair``, 20 seeds
       at every corner, with ``fs_ua`` printed.
   * - R5
     - Lg of 6 nH or less could not give Q_in of 1 to 1.5.
     - medium
     - Lg + Ls = 8.32 nH for Q_in = 1.15, with the coils' loss counted in the 50 ohm real part
       and in the noise factor.
     - ``make probes`` prints each part's share as a noise factor (``f_coils``, ``f_m1``,
       ``f_pair``, ``f_bias``, ``f_load``) on the schematic.
   * - R6
     - About 390 two-tone transients would not fit in CI's 30 minutes.
     - high
     - Transients start from the operating point and run with trapezoidal steps of at most
       8 ps. The code comes from the Verilog-A model's map of all 16 codes, fitted to the
       input stage's sweeps at the same corner, and transistors read only the model's pick
       (S5). No fault aims at ``iip3``.
     - ``.ci/run`` prints each configuration's time, and the README records the whole run's.
   * - S1
     - ``lna_core``, ``npn_pair`` and ``trim_dac`` drawn as three separate GDS files leave the
       wires that join them at g, s, casc and ibias out of LVS and extraction. A swap of s and
       vss at ``npn_pair``, or 2 ohm between QA's emitter resistors and M1's source, would pass
       every check.
     - high
     - The core is drawn as one cell, ``active_core`` (``layout/core.py``), with the three
       cells and their wiring. DRC, LVS and extraction run on the whole core, and every bench
       of the models configuration simulates its extracted netlist.
     - ``signoff run signoff/active_core.toml`` (DRC, LVS, extraction and ``function`` at
       every corner), and the gain, noise figure and S11 rows of ``signoff/arete_linear.toml``.
   * - S2
     - ``noise.sp`` built its shares from device names and ``power.sp`` probed ``ibias`` and
       M1's drain current, which the extracted core renames. A missing noise vector voids the
       run, so ``noise_figure`` would fail at every corner.
     - high
     - CI decks read ports and labelled nets only. ``nf_db`` comes from the total output noise
       and the source's share. The shares and device currents moved to ``benches/noise_shares.sp``
       and ``benches/currents.sp``, run on the schematic by ``make probes``.
     - ``noise_figure`` on the extracted core at every corner; ``make probes``.
   * - S3
     - The MSB cut to 7 units in the DAC's schematic alone leaves the GDS at 8, so LVS fails
       in the fault copy in place of ``dac_monotonic``.
     - high
     - ``ip/trim_dac.py`` holds the segment counts, writes ``ip/trim_dac.sp`` and is read by
       ``layout/core.py``. The fault's build remakes the GDS, and the ``dac`` bench runs on
       ``active_core``.
     - ``dac_msb_short``, caught by ``dac_monotonic``. The layout script was also run with the
       MSB at 7 units and with the base unit restored, clean in DRC and LVS both times.
   * - S4
     - With the start-up device's gate on vdd the reference still starts on a 1 ms ramp by
       leakage alone, so ``startup_slow`` cannot catch a dead start-up.
     - high
     - ``startup_dead`` fails ``startup_fast``, at ss_cold. The ``startup`` bench prints
       ``zero_state_ratio``, the reference's own current when held at zero, which shows where
       the start-up is needed.
     - ``startup_dead`` reported caught; ``zero_state_ratio`` in the README (R10).
   * - S5
     - Extracted RF transistors run finger by finger, and a two-tone costs about 3.5 times as
       much; the first cut's 57 two-tones a corner would take about 25 minutes of CI.
     - high
     - The Verilog-A model, fitted to one set of DC sweeps of the extracted input stage per
       corner, picks the code, and transistors read the pick alone. The other levels, the
       pair off and the floor are read at tt alone. P1dB takes five levels. The cost per
       nanosecond was measured on the extracted core (``doc/settling.rst``).
     - The whole ``.ci/run`` time in the README.
   * - S6
     - Single reads of 60 ns were 0.2 dB high at tt and 0.2 dB low at ss_hot, and at ss_cold
       ``g`` was still rising after 300 ns.
     - medium
     - Every read checks two windows of its own run to 0.1 dB, the record lengths come from
       the long run of ``design/long.toml``, and RB is 3 kohm of rppd (R7).
     - ``settle_db`` of every two-tone bench; ``make long``; ``doc/settling.rst``.
   * - R7
     - Two-tone settling: a 60 ns record read 7.31 dBm where a 400 ns one read 7.08 dBm
       (tt, code 8).
     - high
     - As S6. RB went from 10 kohm of rhigh to 3 kohm of rppd, which costs 0.25 dB of noise
       figure at tt and ss_hot on the schematic.
     - ``settle_db`` in the ``iip3``, ``iip3_held`` and ``p1db`` benches.
   * - R8
     - The lower IM3 sideband lay 10 to 13 dB above the upper, so a second-order envelope,
       not the residual g3, set the intercept.
     - medium
     - Both sidebands are printed (``best_low_dbm``, ``best_high_dbm`` and the IM3 in uV).
       Ideal experiments on ``ibias``, QA's base, RB and the coils each lowered the worse
       sideband by about 1.5 dB only, and the mixer's gate cancels half of the IM3. No kit-part
       change closed the gap: the sidebands are still 11.5 dB apart at tt, against an aim of
       3 dB.
     - The ``iip3`` bench's sideband figures; ``doc/settling.rst`` has the table before and after.
   * - R9
     - The best code fell to 0 and 1 at the cold corners, the end of the trim range.
     - medium
     - A half-unit offset sink replaced the DAC's base unit, so code c gives c - 0.5 units. A
       temperature coefficient was not used, because the current the pair needs rises about as
       T cubed below 27 C, which a mirror of the reference cannot follow.
     - ``best_code`` at every corner, in the README; the long run's map.
   * - R10
     - The start-up bench as built could not show a dead start-up (S4).
     - high
     - As S4; the bench says what each ramp shows.
     - ``startup_fast`` and ``zero_state_ratio``.
   * - R11
     - ngspice warns "The temperature limiting function received NaN" at the first operating
       point of every bench.
     - low
     - It comes at code 0, where the direct Newton iteration fails and dynamic gmin stepping
       runs. Each npn13G2 instance gives it alone, and a lone npn13G2 gives it at zero bias and
       not at 0.3 V. Solved again from a .nodeset at the solution (the devices' internal nodes,
       the self-heating node among them, are not set), the operating point still gives the
       warning and gmin stepping, and no node of the 103 compared moves by more than 1.1 nV
       (``make probes`` on the schematic, tree of abeb63d). The solution does not depend on the
       path that gave the warning, so no figure does.
     - ``make probes`` (the ``opstart`` bench: ``warning_plain``, ``warning_nodeset``,
       ``largest_difference_v``).
   * - T1
     - Two more analog configurations, and ``bias_ref`` and ``lna_match`` extracted in every
       bench, would take the clean-clone CI run from 1657 s to about 2000 s. XMOUT alone has
       72 fingers, each an extracted device.
     - high
     - ``bias_ref`` is drawn with its DC devices on few fingers: MP1 and MP2 on single fingers
       of 9.9 um at 1 uA/um, so that XMOUT needs 37 fingers in place of 72 (the kit's PMOS model
       loses current above about 12 um a finger, so wider fingers could not serve), and its
       dummies as gates on field oxide, which extract as no transistor. The extracted reference
       holds 98 MOS devices and 12 resistors. One 60 ns two-tone at tt (``design/tone_cost.py``
       through ``design/cost.toml`` and ``design/cost_drawn.toml``) took 47.1 s with only the
       core drawn and 66.4 s with every leaf drawn while XMOUT still had 72 fingers, before the
       layout keys entered, and 57.2 and 52.5 s against 60.3 and 64.0 s on commit ee54efe, run
       one after the other on an otherwise idle machine (721 and 1072 device lines). CI cost
       more from new benches than from extraction: the clean-clone run of ee54efe overran, and
       the fixes are in ``doc/failures.rst`` ("A tone through turn-on in every function run",
       "Trim code read a hair below 8"). The dac bench steps its codes in one dc sweep, p1db's
       single tones take 16 ps steps, the iip3 bench's decks run side by side, and the -35 and
       -25 dBm levels, the slope and the floor at tt became a record outside CI (``make
       levels``). ``make test`` prints each configuration's seconds. The CI runs of 9459f91
       failed when three benches at ss_cold passed signoff's 30 minutes a run, at about 8 x
       1700 s of CPU; the DAC array's 64 tied dummy fingers are now gates on field oxide (269
       extracted core devices in place of 333), and ``p1db`` reads its single tones at reltol
       1e-3 (``doc/failures.rst``, "Tied dummies in every transient").
     - The clean-clone CI run of b834830: 1195 s in all, with ``arete_linear`` 1142 s, ``active_core`` 706 s, ``bias_ref`` 144 s and ``lna_match`` 150 s, side by side (a924cbf: 1740 s).
   * - T2
     - Once ``bias_ref`` is drawn, ``startup_dead`` patches ``ip/bias_ref.sp`` while
       ``startup`` simulates the unchanged GDS, so the fault reads about 1.00 and is reported
       not caught.
     - high
     - ``layout/bias_ref.py`` takes its devices and nets from ``ip/bias_ref.sp`` and the fault
       has ``build = "make layout"``, so the fault's copy extracts the patched reference. It
       reads 1.7e-3 at ss_cold in the CI runs of a924cbf and b834830, against 1.00 on the clean tree, not
       near 2.8e-5: on the 100 ns ramp the reference starts partly through its own wiring. Two
       redraws moved every NMOS mirror gate beside a quiet net and took the figure from 1.00 to
       1.5e-4, and the single-finger mirror's redraw to 1.7e-3 (``doc/failures.rst``,
       "Reference started by its own wiring"). The fault is caught with a wide margin against
       0.95, and the reading stays listed in ``signoff/pending``.
     - ``startup_dead`` in every ``signoff run`` of ``arete_linear``; ``signoff/bias_ref.toml``
       judges ``startup_fast`` on the extracted reference.
   * - T3
     - In power-down, with XMOUT's gate at vdd, its leakage flows into the diode MB and M1
       copies it 26 times. On the schematic at ff_hot this drew 14.2 uA with ``g`` at 0.17 V
       after 2 ms, and 0.45 uA with ``ilna`` held at vss.
     - high
     - The port ``en`` on ``arete_lna`` and ``bias_ref``. While ``en`` is low XMOFFP and XMOFFN
       turn the mirrors off, and the DAC reference's cores likewise. The start-up stack's gates
       are on ``en``, which cuts its path, its sense nodes are held at vdd so that the start-up
       devices stay off, and XMCLAMP holds ``ilna`` at vss. The
       ``pd`` bench reads the supply current from the last 20 us of a 100 us transient, checked
       against the 20 us before, with the mixer on its own supply: 0.036 uA at tt and at most
       0.95 uA (ff_hot) in the CI runs of a924cbf and b834830, M1's own off-current included,
       so the cascode gate needed no switch. The planted fault ``pd_clamp_polarity`` drives the
       clamp from ``en`` in place of its inverse and fails ``pd_current``.
     - ``pd_current_tt`` and ``pd_current`` at every corner, ``turn_on`` and ``startup_en``,
       and the ``function`` bench, which starts in power-down and raises ``en``.
   * - T4
     - The held code read 1.32 dBm at ss_cold (code 7) and 0.70 dBm at ff_cold (code 10), where
       codes 2 to 4 and 1 to 3 would pass +4 dBm, because the pair's need falls far faster
       with temperature than the constant-gm unit. A 2f0 coil trap at ``g`` or QA's base would
       cost more noise factor than the budget leaves.
     - medium
     - The DAC's reference has a temperature law of its own, three rising constant-gm cores on
       rppd less two on rsil, with its own start-up (``ip/bias_ref.sp``). It reads 0.28 and 0.12
       of its 27 C value at ss_cold and ff_cold, and 1.62 and 1.94 at ss_hot and ff_hot
       (``dac_law`` of ``design/dacref.toml`` on commit e1e4e0b). No trap was placed. The
       second-order fix is the tap on Ls (``doc/sidebands.rst``). ``iip3_held`` on commit
       b3eb1f2 reads 7.00 dBm at ss_cold and 7.10 dBm at ff_cold. The hot corners stay below
       4 dBm, because there the best code itself reads 1.34 and 3.55 dBm.
     - The ``held_aim`` row at every corner, pending at the hot corners with its three attempts
       in ``doc/failures.rst``. ``dac_monotonic`` and ``startup`` at every corner, and
       ``make crossings`` (``doc/crossings.rst``).
   * - T5
     - A retune centred at tt moves every corner's resonance by the same fraction, and would
       leave ss_cold near 11.6 dB of in-band gain and -13.8 dB of S11.
     - medium
     - Both tanks were retuned on the extracted core (``lna_coils`` in ``ip/coil.sp``, C_T and
       R_Q in ``ip/lna_match.sp``). Centred on the midpoint of the ss_cold and ff resonances,
       S11 at ss_cold read -13.50 dB, because the input's real part there is only 35 ohm.
       The input now sits 2 % and the output 1 % above the midpoint, and R_Q is 10 % higher.
       ``doc/failures.rst`` has both steps.
     - The ``gain_aim`` and ``s11_aim`` rows at every corner, and ``make wide``
       (``doc/wide_sweep.png``). The figures are in the README.

Design review
=============

The plan was reviewed before design work by readers who had no part in it, working
concrete cases by hand. A second round read the plan and the specification again. Each
fault is listed with its failing case, its severity, what was done and what covers it now.
Figures are from the schematic. Sizes and epsilon come from ``sizing/sizes.txt`` (``make
sizing``), and circuit figures from the clean-clone CI run of commit f9279f0.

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
       ``best_code`` and the 16-code map, and the ``dac`` bench prints QA's current at codes 0
       and 15.
   * - R2
     - The search, the model and the confirmation read a3 at different levels, which near
       cancellation differ by more than a code step.
     - high
     - IIP3 is read at one level, two tones of -30 dBm each. The -35 and -25 dBm reads and
       the IM3 slope are printed beside it, and a -60 dBm run bounds the numerical floor.
     - ``tests/test_iip3.py`` (cubic and cubic plus quintic with known intercepts at each
       level); the ``iip3`` bench's ``iip3_m35_dbm``, ``iip3_m25_dbm``, ``slope`` and
       ``floor_margin_db``.
   * - R3
     - A planted fault that only scales QA's current is absorbed by the trim.
     - high
     - No such fault is planted. The circuit faults are ``dac_msb_short`` and ``startup_dead``.
     - Not built yet, listed in ``signoff/pending``. The ``startup`` bench starts from all
       nodes at zero, where the reference starts without its start-up circuit, so it must
       hold the core off first before ``startup_dead`` can be caught.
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
     - The ``noise`` bench prints each part's share as a noise factor (``f_coils``,
       ``f_m1``, ``f_pair``, ``f_bias``, ``f_load``).
   * - R6
     - About 390 two-tone transients would not fit in CI's 30 minutes.
     - high
     - Transients start from the operating point with 10 ns of settling and run with
       trapezoidal steps of at most 8 ps (10 to 14 s each on one core). Until the model
       exists the search is one two-tone per code on transistors, and no fault aims at
       ``iip3``.
     - ``.ci/run`` prints each configuration's time, and the README records the whole run's.
   * - S1
     - ``lna_core``, ``npn_pair`` and ``trim_dac`` drawn as three separate GDS files leave the
       wires that join them at g, s, casc and ibias out of LVS and extraction. A swap of s and
       vss at ``npn_pair``, or 2 ohm between QA's emitter resistors and M1's source, would pass
       every check.
     - high
     - The core is to be drawn as one GDS that places the three cells and draws their
       wiring, with DRC, LVS and extraction on the whole core, and that netlist used for the
       gain, noise figure and S11 rows.
     - Not built yet: the ``layout`` row of ``signoff/pending`` carries the rule.

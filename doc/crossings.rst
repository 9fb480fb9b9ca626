Corner crossings
================

The CI corners pair slow transistors with low supply and the worst-case passives, and fast
transistors with high supply and the best-case ones. The specification's ranges allow other
pairings, and each block's shortest bench was run once at those, outside CI:

- slow and cold: ``ss_cold`` (ss, 1.08 V, -40 C, wcs passives and HBT), which is also a CI
  corner;
- fast and hot at low supply: ``ff_hot`` with ``--at vdd=1.08``;
- passives against transistors: ss MOS with bcs resistors, capacitors and HBT at 1.08 V
  (``ss_bcs_cold``, ``ss_bcs_hot``), and ff MOS with wcs ones at 1.32 V (``ff_wcs_cold``,
  ``ff_wcs_hot``), at both ends of the temperature range. ``design/crossings.toml`` includes
  the sign-off configuration and adds these corners.

The benches are ``startup`` (``bias_ref``), ``dac`` (``trim_dac`` into the npn pair, 20 seeds),
``ac``, ``noise`` and ``sparam`` (``lna_core`` with ``lna_match``) and ``function`` (the whole
IP). Every one simulates the extracted active core. Each cell below is the worst figure of the
row over trim codes 0 and 15 and over the seeds.

The table is the output of ``make crossings`` (``design/crossings.py``), run on commit
e1e4e0b, on 2026-12-24, with the DAC's reference on its own temperature law and the recentred
tanks. Every row is met at every crossing, so no block needed mending and no crossing was
added to the CI corners. The least margin is the gain at ``ss_cold`` (12.35 dB against
10 dB), a CI corner already. The stretch row ``s11_aim`` (at most -14 dB) is missed at
``ss_bcs_cold`` and ``ss_bcs_hot``.

The DAC's law rests on the ratio of rsil to rppd, which the crossings move against each
other. ``dac_law`` (``design/dacref.toml``, same commit) reads the law at -40 C as 0.09 at
``ss_bcs_cold`` and 0.32 at ``ff_wcs_cold``, against 0.28 at ``ss_cold`` and 0.12 at
``ff_cold``, and 1.80 and 1.73 at the hot crossings. Its tightest V_DS margin is 45 mV, at
XMADD1 at ``ss_bcs_hot``. ``iip3_held`` at the two cold crossings (same commit, outside
``make crossings``) reads 1.24 dBm at ``ss_bcs_cold`` (code 11) and 3.22 dBm at
``ff_wcs_cold`` (code 9), which meets its row but not the stretch row ``held_aim``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ff_hot vdd=1.08
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_bcs_cold
     - ss_bcs_hot
   * - gain
     - >= 10 dB
     - 12.35
     - 13.52
     - 13.86
     - 14.52
     - 12.37
     - 12.6
   * - noise_figure
     - <= 4.5 dB
     - 1.535
     - 2.009
     - 1.394
     - 1.938
     - 1.476
     - 2.138
   * - s11
     - <= -7 dB
     - -14.3
     - -14.96
     - -17.27
     - -20.06
     - -13.75
     - -13.63
   * - k_factor
     - >= 1
     - 39.25
     - 21.45
     - 29.96
     - 21.76
     - 35.13
     - 25.04
   * - delta
     - <= 1
     - 0.9753
     - 0.9693
     - 0.975
     - 0.9743
     - 0.9706
     - 0.9695
   * - dac_monotonic
     - >= 0.1 LSB
     - 0.2975
     - 0.4206
     - 0.2798
     - 0.4059
     - 0.2717
     - 0.4372
   * - startup_fast
     - >= 0.95
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - startup_slow
     - >= 0.95
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - function_tt
     - >= 10 dB
     - 12.55
     - 13.92
     - 14.25
     - 14.86
     - 12.68
     - 13.02

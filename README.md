# Arete-Linear

Arete-Linear is a 2.4 GHz low-noise amplifier for the Bluetooth receiver of a wireless
microcontroller, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is an inductively
degenerated cascode on `sg13_lv_nmos`. An emitter-degenerated `npn13G2` pair sits across
the input device and cancels its third-order transconductance, and a 4-bit current DAC
trims the npn's bias to the point of cancellation. A constant-gm reference biases both the
input device and the DAC. The IP drives the gate of a mixer's input pair.

This is the first cut: every block is on transistors and every bench runs, but the core is
not drawn yet, and the Verilog-A model, the trim register and its flow do not exist yet.

## Block diagram

```
                     lna_match                      lna_core
 rfin --C_IN-- gin --[Lg]-- g ---------------------- M1 gate        M1 drain = casc -- M2 (gate at vdd) -- out
                            |                        M1 source = s --[Ls]-- vss                             |
                            +--C_C-- QA base         QA collector = casc                 vdd --[Ld]-- out, C_T and R_Q on out
                                     QA emitters --R_u-- s                               out --C_O-- rfout --> mixer gate
 bias_ref --ilna--> MB (M1 replica, 1:26) --RB--> g
 bias_ref --idac--> trim_dac (t3..t0, lin_en) --ibias--> QB (QA replica, 1:2) --RBB--> QA base
                                                npn_pair
```

| cell | file | contents |
|---|---|---|
| `lna_core` | `ip/lna_core.sp` | M1 (130 um, L 0.13 um), cascode M2, gate-source MIM, bias replica MB and gate resistor RB |
| `npn_pair` | `ip/npn_pair.sp` | QA (two unit emitters, each with its own rsil R_u), replica QB, RBB and 2 RBB in QB's collector-base link, coupling and filter MIMs |
| `trim_dac` | `ip/trim_dac.sp` | PMOS unit sources of 2.5 uA, a base unit plus 1-2-4-8 steered units, CMOS switch drivers, `lin_en` |
| `bias_ref` | `ip/bias_ref.sp` | constant-gm beta multiplier without an amplifier, start-up, the `ilna` and `idac` mirrors |
| `lna_match` | `ip/lna_match.sp` | C_IN, tank C_T, de-Q resistor R_Q, C_O, supply and cascode-gate bypass |
| `coil` | `ip/coil.sp` | L with series R for Q = 10 at 2.44 GHz (Lg, Ls, Ld are off the core) |
| `arete_lna` | `ip/arete_lna.sp` | the IP, with the coils and the estimated wire loads |

| port | direction | function |
|---|---|---|
| `rfin` | in | RF input, 50 ohm |
| `rfout` | out | to the mixer's gate |
| `t0` to `t3` | in | trim code of the npn bias, `t3` is the MSB |
| `lin_en` | in | high turns the npn pair on, low turns the DAC off (pair off, lower power) |
| `vdd`, `vss` | supply | 1.2 V |

Sizes come from `sizing/size.py`, which reads the kit sweep tables in `sizing/tables/` and
writes `sizing/sizes.txt`. Every size in `ip/` cites that number beside the device.

## Results

All figures come from one run: `bash .ci/run` on a clean clone of commit f9279f0, on
2026-12-23, with an empty HOME. Its verdict was SIGNOFF OPEN, with every failing row on the
pending list. Every transistor row is simulated on the schematic with estimated wire loads,
because no layout is extracted yet. The worst corner is the worst of tt, ss_cold, ss_hot,
ff_cold and ff_hot, over trim codes 0 and 15 where the row says so.

| row | limit | tt | worst corner | status | judged on |
|---|---|---|---|---|---|
| gain | >= 10 dB | 13.94 dB | 11.81 dB (ss_cold) | met | schematic; specified extracted |
| noise_figure | <= 4.5 dB | 1.54 dB | 1.94 dB (ss_hot) | met | schematic; specified extracted |
| s11 | <= -7 dB | -19.6 dB | -14.9 dB (ff_hot) | met | schematic; specified extracted |
| k_factor | >= 1 | 29.4 | 22.8 (ff_hot) | met | schematic |
| delta | <= 1 | 0.988 | 0.992 (ss_cold) | met | schematic |
| iip3_best | >= -4 dBm | 7.31 dBm (code 8) | 1.08 dBm (ss_hot, code 9) | met | schematic, search on transistors |
| iip3_held | >= -6 dBm | 7.31 dBm (code 8) | 0.32 dBm (ff_cold, code 7) | met | schematic |
| supply_power | <= 16 mW | 10.57 mW | tt only | met | schematic |
| cancellation_gain (stretch) | >= 6 dB | 6.27 dB | tt only | met | schematic |
| input_p1db (stretch) | >= -18 dBm | -10.93 dBm | -11.30 dBm (ss_hot) | met | schematic |
| model_agreement | <= 1.5 dB | none | tt only | pending, model not built | model |
| dac_monotonic | >= 0.1 LSB, 20 seeds | 0.960 LSB | 0.951 LSB (ss_cold, seed 18) | met | schematic |
| startup_fast | >= 0.95 | 1.00 | 1.00 | met | schematic |
| startup_slow | >= 0.95 | 1.00 | 1.00 | met | schematic |
| function_tt | >= 10 dB | 14.21 dB | tt only | met | schematic |
| function | >= 10 dB | 14.21 dB | 12.27 dB (ss_cold) | met | schematic |
| logic_bench | 0 failures | none | no corners | pending, trim register not built | RTL |
| logic_reset | 0 unknowns | none | no corners | pending, trim register not built | RTL |
| flow_route | 0 violations | none | no corners | pending, flow not built | flow |
| flow_slack_slow | >= 0 ns | none | no corners | pending, flow not built | flow |
| flow_slack_fast | >= 0 ns | none | no corners | pending, flow not built | flow |

The corner crossings of the specification (slow and cold, fast and hot at 1.08 V, passives
against transistors) have not been run.

### Trim at tt

The trim search runs on transistors, one two-tone transient per code, with two tones of
-30 dBm each at 2.44 and 2.46 GHz. From the same run, on the schematic, the IIP3 map at tt
in dBm is:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| IIP3 | 2.27 | 3.51 | 4.63 | 5.61 | 6.38 | 6.88 | 7.15 | 7.27 |

| code | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| IIP3 | **7.31** | 7.30 | 7.28 | 7.23 | 7.16 | 7.05 | 6.89 | 6.70 |

The best code is 8. At that code IIP3 reads 6.88 dBm at -35 dBm tones and 6.34 dBm at
-25 dBm tones, and the IM3 slope between those levels is 3.11 dB/dB. With the pair off
(`lin_en` low) IIP3 is 1.04 dBm, so the pair gains 6.27 dB. The IM3 seen with tones at
-60 dBm, which bounds the numerical floor, lies 93 dB below the IM3 that an IIP3 at the
-4 dBm limit would give at -30 dBm. The sizing explains the broad peak:
the npn's g3 is real and cancels only the real part of the input stage's third-order term.
Each two-tone transient took 10 to 14 s on one core.

The optimum moves with temperature more than the plan expected. At the cold corners it
falls to codes 0 and 1 and at the hot ones it sits at codes 6 to 9. The code chosen at 27 C
and 1.2 V of each process corner and then held still gives 0.32 dBm or more at every corner.

QA's collector current from the `dac` bench at tt in the same run, on the schematic, over
20 mismatch seeds, is 4.1 to 6.7 uA at
code 0 and 68 to 104 uA at code 15 (the design values are 5 and 80 uA).

### Noise at tt

The `noise` bench prints each part's share of the noise factor at 2.44 GHz. In the same run,
on the schematic at tt and codes 0 and 15, they are:

| part | share of F |
|---|---|
| coils (Lg, Ls, Ld) | 0.254 to 0.255 |
| M1 | 0.072 to 0.079 |
| npn pair (QA, QB, RBB) | 0.013 to 0.017 |
| gate bias resistor RB | 0.029 |
| load (M2, R_Q) | 0.043 to 0.045 |
| NF | 1.53 to 1.54 dB |

The shares add up to within 0.02 of F - 1, and the rest comes from the parts not listed.

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
Python 3 with NumPy, SciPy, Matplotlib and pytest, and the sign-off command `signoff`, which
comes with the machine and is not part of this repository.

| command | what it does |
|---|---|
| `make` | runs every bench at tt with `signoff sim` and prints one table of their rows |
| `make test` | the test command: the pytests of `tools/`, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make sizing` | reruns the kit sweeps and `size.py` |
| `bash .ci/run` | installs what the project uses and runs `make test` |

The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, which lists every row
not met and every part not built yet.

The whole `.ci/run` took 689 s on 8 cores in the run above, of which `signoff run` took
674 s.

## Repository

| folder | contents |
|---|---|
| `ip/` | the blocks, one subcircuit a file |
| `benches/` | one ngspice deck or command a bench, and the mixer load they share |
| `tools/` | IIP3, S-parameter and compression measurements, with their pytests in `tests/` |
| `sizing/` | kit sweep decks, their generated tables and `size.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures |

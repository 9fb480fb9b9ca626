# Arete-Linear

Arete-Linear is a 2.4 GHz low-noise amplifier for the Bluetooth receiver of a wireless
microcontroller, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is an inductively
degenerated cascode on `sg13_lv_nmos`. An emitter-degenerated `npn13G2` pair sits across
the input device and cancels its third-order transconductance, and a 4-bit current DAC
trims the npn's bias to the point of cancellation. A constant-gm reference biases both the
input device and the DAC. The IP drives the gate of a mixer's input pair.

The input device, the cascode, the npn pair and the DAC are drawn as one cell, `active_core`,
and every bench simulates its extracted netlist. The coils, the matching network and the bias
reference stay schematic. A trim register in SystemVerilog holds the code and the pair's
enable, and the whole-circuit bench runs it in Icarus beside the transistors. The trim code
is picked on a Verilog-A model of the amplifier, fitted in each run to sweeps of the extracted
core, and read on transistors. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
                     lna_match                      active_core (drawn)
 rfin --C_IN-- gin --[Lg]-- g ---------------------- M1 gate        M1 drain = casc -- M2 (gate at vdd) -- out
                            |                        s --[0.4 Ls]-- tap --[0.6 Ls]-- vss                    |
                            +--C_C-- QA base         QA collector = casc                 vdd --[Ld]-- out, C_T and R_Q on out
                                     QA emitters --R_u-- tap                             out --C_O-- rfout --> mixer gate
 bias_ref --ilna--> MB (M1 replica, 1:26) --RB--> g
 bias_ref --idac--> trim_dac (t3..t0, lin_en) --ibias--> QB (QA replica, 1:2) --RBB--> QA base
```

| cell | file | contents |
|---|---|---|
| `active_core` | `ip/active_core.sp` | the drawn core: `lna_core`, `npn_pair` and `trim_dac` with the nets `g`, `s`, `casc` and `ibias` that join them |
| `lna_core` | `ip/lna_core.sp` | M1 (130 um, L 0.13 um), cascode M2, gate-source MIM, bias replica MB and the 3 kohm rppd gate resistor RB |
| `npn_pair` | `ip/npn_pair.sp` | QA (two unit emitters, each with its own rsil R_u), replica QB, RBB and 2 RBB in QB's collector-base link, coupling and filter MIMs |
| `trim_dac` | `ip/trim_dac.sp`, written by `ip/trim_dac.py` | PMOS unit sources of 2.5 uA in 1-2-4-8 segments, a half-unit offset sink, CMOS switch drivers, `lin_en` |
| `bias_ref` | `ip/bias_ref.sp` | constant-gm beta multiplier without an amplifier, start-up, the `ilna` mirror, and the DAC's reference with its own temperature law and start-up |
| `lna_match` | `ip/lna_match.sp` | C_IN, tank C_T, de-Q resistor R_Q, C_O, supply and cascode-gate bypass |
| `coil` | `ip/coil.sp` | L with series R for Q = 10 at 2.44 GHz, and `lna_coils` with Lg, Ls (tapped 40 % below `s` for the npn pair) and Ld off the core |
| `arete_lna` | `ip/arete_lna.sp` | the IP, with the coils and the estimated loads of the wires to them |

| port | direction | function |
|---|---|---|
| `rfin` | in | RF input, 50 ohm |
| `rfout` | out | to the mixer's gate |
| `t0` to `t3` | in | trim code of the npn bias, `t3` is the MSB |
| `lin_en` | in | high turns the npn pair on, low turns the DAC off (pair off, lower power) |
| `vdd`, `vss` | supply | 1.2 V |

The trim register (`rtl/trim_reg.sv`) drives the DAC's pins. All five bits load together
from `d` on a rising edge of `clk` while `we` is high, so the code changes in one step.
`rst_n` is asynchronous. While it is low the register holds 1_1000 (code 8, pair on), which
is also the word after power-up.

| port | direction | function |
|---|---|---|
| `clk` | in | write clock, 50 MHz in the flow |
| `rst_n` | in | asynchronous reset, active low, sets `{lin_en, t}` to 1_1000 |
| `we` | in | high loads `d` at the next rising edge of `clk` |
| `d[4:0]` | in | new word `{lin_en, t3..t0}` |
| `t[3:0]` | out | trim code to the DAC, `t[3]` is the MSB |
| `lin_en` | out | pair enable to the DAC |

Sizes come from `sizing/size.py`, which reads the kit sweep tables in `sizing/tables/` and
writes `sizing/sizes.txt`. Every size in `ip/` cites that number beside the device.
`ip/trim_dac.py` holds the DAC's segment counts, and both `ip/trim_dac.sp` and the layout
are made from it.

## Layout

`layout/core.py` draws `active_core` with gdstk from the kit's own device cells (MOS,
resistors and MIMs from its PCells, `npn13G2` from `sg13g2_pr.gds`) and point-to-point wires,
and writes `build/gds/active_core.gds`. M1 is laid as fingers with MB beside it and dummies at
its ends, QA's units sit beside QB in one orientation, and the DAC's units form a
common-centroid array with dummies. The core measures 173 by 88 um (15,168 um2, as `signoff` reports its area).

![active_core](doc/layout.png)

## Results

All figures in this section come from one run unless they name another: `bash .ci/run` on a
clean clone of commit 6add9a8, on 2026-12-24, with an empty HOME. Its verdicts were SIGNOFF
PASS for `active_core` and for `arete_linear`. `signoff/pending` has since gained one row, the
missed stretch row `cancellation_gain`, which gates nothing and does not change the verdict.
Every analog bench simulates the extracted active core (capacitance only) with `bias_ref` and
`lna_match` on the schematic. `signoff` therefore prints each row of `arete_linear` as met "on the schematic",
because part of the netlist is schematic. The worst corner is the worst of tt, ss_cold, ss_hot,
ff_cold and ff_hot, over trim codes 0 and 15 where the row says so.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| gain | >= 10 dB | 13.31 dB | 10.93 dB (ss_cold) | met |
| noise_figure | <= 4.5 dB | 1.83 dB | 2.27 dB (ss_hot) | met |
| s11 | <= -7 dB | -18.5 dB | -12.4 dB (ss_cold) | met |
| k_factor | >= 1 | 29.2 | 22.5 (ff_hot) | met |
| delta | <= 1 | 0.972 | 0.975 (ss_cold) | met |
| iip3_best | >= -4 dBm | 7.31 dBm (code 10) | 1.66 dBm (ss_hot, code 11) | met |
| iip3_held | >= -6 dBm | 7.31 dBm (code 10) | 0.60 dBm (ff_cold, code 10) | met |
| supply_power | <= 16 mW | 10.56 mW | tt only | met |
| cancellation_gain (stretch) | >= 6 dB | 5.95 dB | tt only | missed, gates nothing |
| input_p1db (stretch) | >= -18 dBm | -10.59 dBm | -11.13 dBm (ff_hot) | met |
| model_agreement | <= 1.5 dB | 0.26 dB (model 7.56, transistors 7.31 dBm) | tt only | met |
| dac_monotonic | >= 0.1 LSB, 20 seeds | 0.377 LSB | 0.329 LSB (ss_cold, seed 14) | met |
| startup_fast | >= 0.95 | 1.00 | 1.00 | met |
| startup_slow | >= 0.95 | 1.00 | 1.00 | met |
| function_tt | >= 10 dB | 13.62 dB | tt only | met |
| function | >= 10 dB | 13.62 dB | 11.45 dB (ss_cold) | met |
| logic_bench | 0 failures, 110 checks | 0 | no corners | met |
| logic_reset | 0 unknown outputs | 0 | no corners | met |
| flow_route | 0 violations | 0 | flow's own corners | met |
| flow_slack_slow | >= 0 ns | 0.466 ns (hold) | 1.08 V, 125 C library | met |
| flow_slack_fast | >= 0 ns | 0.194 ns (hold) | 1.32 V, -40 C library | met |

`signoff/active_core.toml` judges the `function` row again with the core's DRC, LVS and
extraction, and read 13.62 dB at tt and 11.45 dB at ss_cold. In the `function` bench the trim
register's RTL runs under `d_cosim` in Icarus from its reset at power-up and drives the trim
pins through 1 kohm with 100 ps edges. The faults `dac_msb_short` (`dac_monotonic` reads
-0.043 LSB at ss_cold), `startup_dead` (`startup_fast` reads 2.8e-5 at ss_cold), `reset_value`
(`logic_bench` reads 9 failures) and `layout_tie` (the LU.b check of `make rules`) were each
caught.

The stretch row `cancellation_gain` misses by 0.05 dB. The pair off reads 1.36 dBm and the
best code 7.31 dBm. The two IM3 sidebands at the best code at tt are 17.9 and 5.3 uV at the
mixer gate, so the worse one sets the intercept 5.3 dB below the better one. We aimed for
the two to lie within 3 dB and did not get there. `doc/settling.rst` records what was tried.

### Trim

The `iip3` bench picks the code on the Verilog-A model (`doc/model.rst`): it sweeps the
extracted input stage at the corner, fits the model's polynomials, runs the model's two-tone
at all 16 codes, and reads the model's pick on transistors. Tones are -30 dBm each at 2.44 and
2.46 GHz, and every read checks that two consecutive 50 ns windows agree within 0.1 dB.
`iip3_held` makes the pick at 27 C and 1.2 V of the corner's process and holds it at the
corner. In the same run:

| corner | model's pick | model there | transistors there | lower, upper sideband | held code, IIP3 |
|---|---|---|---|---|---|
| tt | 10 | 7.56 dBm | 7.31 dBm | 7.31, 12.58 dBm | 10, 7.31 dBm |
| ss_cold | 3 | 9.66 dBm | 10.81 dBm | 10.97, 10.81 dBm | 7, 1.39 dBm |
| ss_hot | 11 | 1.78 dBm | 1.66 dBm | 1.66, 1.89 dBm | 7, 1.39 dBm |
| ff_cold | 2 | 6.10 dBm | 5.76 dBm | 5.76, 7.04 dBm | 10, 0.60 dBm |
| ff_hot | 8 | 2.44 dBm | 2.22 dBm | 2.22, 2.31 dBm | 10, 2.20 dBm |

The model's pick is the code that the transistor search it replaced found at every corner
(CI run of 7ea3cdb, which read each best code's two neighbours on transistors). The model is
within 0.34 dB of the transistors at four corners and 1.16 dB below them at ss_cold, whose
peak is the sharpest; only tt is a row. `make map` records the model's IIP3 at every code and
corner (commit ad99466), and `make map-fault` shows that under `dac_msb_short` the map at tt
changes from code 8 up, where each code reads like the clean code one below it. Both are in
`doc/model_map.rst` and `doc/model_map.png`.

No best code sits on an end of the range. The cold corners need far less DAC current than
the others (3 uA at ss_cold against 23 uA at tt). A half-unit offset sink first shifted the
range (`doc/settling.rst`, section on the trim range), and the DAC's reference now has a
temperature law of its own, so that a code chosen at 27 C and 1.2 V still lands near the best
code at -40 and 85 C. The reference is three copies of a constant-gm core on rppd less two
copies of the same core on rsil, whose higher temperature coefficient makes the difference
rise steeply with temperature. The table below comes from `signoff sim` of `dac_law`
(`design/dacref.toml`), `iip3` and `iip3_held` at each corner on commit e1e4e0b, with the
extracted core and `bias_ref` on the schematic. The law is the DAC reference's current at the
corner over its current at 27 C and 1.2 V of the same process.

| corner | law | best code, IIP3 | held code, IIP3 |
|---|---|---|---|
| tt | 1 | 10, 5.91 dBm | 10, 5.91 dBm |
| ss_cold | 0.28 | 6, 10.28 dBm | 8, 6.14 dBm |
| ss_hot | 1.62 | 7, 0.77 dBm | 8, 0.76 dBm |
| ff_cold | 0.12 | 9, 5.56 dBm | 9, 5.56 dBm |
| ff_hot | 1.94 | 6, 2.12 dBm | 9, 2.06 dBm |

The stretch row `held_aim` (at least 4 dBm at every corner) is met at tt and the cold
corners. At the hot corners even the best code reads below 4 dBm, so no law of the DAC's
current can meet it there.

At tt and code 10 the IIP3 reads 7.04 dBm with -35 dBm tones and 6.90 dBm with -25 dBm tones,
an IM3 slope of 3.03 dB/dB. The IM3 with -60 dBm tones, which bounds the numerical floor, lies
90 dB below the IM3 that an IIP3 at the -4 dBm limit would give at -30 dBm.

### Noise, currents and matching

These come from the schematic, because extraction renumbers the devices that they probe.
`make probes` (commit abeb63d, 2026-12-24, `signoff sim --schematic` at tt) gives each
part's share of the noise factor at 2.44 GHz, over codes 0 and 15:

| part | share of F |
|---|---|
| coils (Lg, Ls, Ld) | 0.256 |
| M1 | 0.080 to 0.087 |
| npn pair (QA, QB, RBB) | 0.013 to 0.017 |
| gate bias resistor RB and the reference | 0.094 |
| load (M2, R_Q) | 0.045 to 0.048 |
| NF on the schematic | 1.78 to 1.79 dB |

RB is 3 kohm so that the gate settles within the two-tone records, and it costs about 0.25 dB
of noise figure against the first cut's 10 kohm (`doc/settling.rst`).

`make mismatch` (same tree and day, 10 fixed seeds at tt, schematic) moves the gain over 13.58
to 14.16 dB, S11 over -24.3 to -22.0 dB, NF over 1.77 to 1.80 dB, M1's drain current over
8.03 to 9.12 mA and QA's collector current at code 15 over 67 to 92 uA. MB against M1 and QA
against QB move no row near its limit.

### Start-up

The `startup` bench powers `bias_ref` with the drawn core as its load on a 100 ns and a 1 ms
ramp. A 1 ms ramp starts the reference by leakage alone at every corner, so it does not show a
dead start-up. The 100 ns ramp at ss_cold does, and that is where `startup_dead` fails. The
bench also prints `zero_state_ratio`, the reference's current held in its zero-current state
at full supply as a share of its on state. In the CI run it is 8.0e-6 at ss_cold, 4.5e-4 at
tt and 6.4e-3 at ff_hot. The start-up circuit is needed wherever that share is small.

ngspice prints "The temperature limiting function received NaN" at each bench's first
operating point. It comes from the npn13G2 instances at zero current, while dynamic gmin
stepping runs at code 0. `make probes` solves the operating point again from a .nodeset at the
solution, and no node moves by more than 1.1 nV, so no figure depends on it
(`doc/design_review.rst`, R11).

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
KLayout with its Python module in `$PYTHON_EXE`, Magic and Netgen, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), OpenVAF,
Python 3 with the packages of `requirements.txt`, and the sign-off command `signoff`, which
comes with the machine and is not part of this repository. `.ci/run` stops with a message
when one of them is missing.

| command | what it does |
|---|---|
| `make` | runs every bench at tt with `signoff sim` and prints one table of their rows |
| `make test` | the test command: the pytests, `make rules`, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make layout` | writes `ip/trim_dac.sp` and `build/gds/active_core.gds` |
| `make rules` | the project's own LU.b and wide-metal spacing measure on the core's GDS |
| `make probes`, `make mismatch` | noise shares, device currents and the operating-point check, and 10 mismatch seeds at tt, on the schematic |
| `make long` | every code on long two-tone records at each corner, which set the CI record lengths (`doc/settling.rst`) |
| `make crossings` | the corner crossings of the specification (`doc/crossings.rst`) |
| `make logic`, `make flow` | the trim register's testbench and reset test in Icarus, and its stock OpenROAD flow |
| `make model`, `make cosim` | compile the Verilog-A model with OpenVAF, and the register's `d_cosim` wrapper with Icarus |
| `make map-fault`, then `make map` | the model's map at tt under `dac_msb_short`, then its IIP3 at every code and corner with the transistors at each pick, the fault's map beside tt's; writes `doc/model_map.rst` and `doc/model_map.png` |
| `make datasheet` | the datasheet's plots in `doc/` from a recorded run: `RUN` (default `build/signoff`), and `NOISE_RUN` for the noise sweeps |
| `make sizing` | reruns the kit sweeps and `size.py` |
| `bash .ci/run` | installs what the project uses and runs `make test` |

The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, which lists every row
not met and every part not built yet.

The whole `.ci/run` took 1657 s on 8 cores in the run above, with nothing else running on the
machine. Of that, `signoff run` took 157 s for `active_core` and 1454 s for `arete_linear`
(1139 s of benches and 315 s of faults), and the pytests 31 s.

## Repository

| folder | contents |
|---|---|
| `ip/` | the blocks, one subcircuit a file, and the DAC's generator |
| `layout/` | the core's layout script, its PCell helper, the rule measure and the layout plot |
| `benches/` | one ngspice deck or command a bench, and the mixer load they share |
| `model/` | the Verilog-A transconductor and the netlist that places it in the amplifier's linear network |
| `tools/` | IIP3, settling, S-parameter, compression and coefficient measurements and the model's parameter fit, with their pytests in `tests/` |
| `design/` | configurations for the records outside CI (long runs, probes, crossings, the model's map) and the map's table and plot script |
| `sizing/` | kit sweep decks, their generated tables and `size.py` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytests, the rule cases and their generator in `cases/`, the planted faults in `faults/` |
| `rtl/` | the trim register, its testbench, reset test and `d_cosim` wrapper |
| `flow/` | the register's stock OpenROAD flow script, its configuration and SDC |
| `doc/` | the datasheet and its plots with their script `plots.py`, the model and its map, the design review table, the design failures, the settling and crossing records |

# Arete-Linear

Arete-Linear is a 2.4 GHz low-noise amplifier for the Bluetooth receiver of a wireless
microcontroller, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is an inductively
degenerated cascode on `sg13_lv_nmos`. An emitter-degenerated `npn13G2` pair sits across
the input device and cancels its third-order transconductance, and a 4-bit current DAC
trims the npn's bias to the point of cancellation. A constant-gm reference biases both the
input device and the DAC. The IP drives the gate of a mixer's input pair.

The IP is drawn as three leaf cells: `active_core` (the input device, the cascode, the npn pair
and the DAC), `bias_ref` (the constant-gm reference, the DAC's reference and the power-down
switches) and `lna_match` (the capacitors and the de-Q resistor of the tanks). Every bench
simulates their extracted netlists. The coils, and the wires between the leaves and to the
coils, stay schematic with estimated loads in `ip/arete_lna.sp`. An enable, `en`, puts the
whole IP into power-down. A trim register in SystemVerilog holds the code and the pair's
enable, and the whole-circuit bench runs it in Icarus beside the transistors. The trim code
is picked on a Verilog-A model of the amplifier, fitted in each run to sweeps of the extracted
core, and read on transistors. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
                     lna_match (drawn)              active_core (drawn)
 rfin --C_IN-- gin --[Lg]-- g ---------------------- M1 gate        M1 drain = casc -- M2 (gate at vdd) -- out
                            |                        s --[0.4 Ls]-- tap --[0.6 Ls]-- vss                    |
                            +--C_C-- QA base         QA collector = casc                 vdd --[Ld]-- out, C_T and R_Q on out
                                     QA emitters --R_u-- tap                             out --C_O-- rfout --> mixer gate
 en --> bias_ref (drawn) --ilna--> MB (M1 replica, 1:26) --RB--> g
        bias_ref (drawn) --idac--> trim_dac (t3..t0, lin_en) --ibias--> QB (QA replica, 1:2) --RBB--> QA base
```

| cell | file | contents |
|---|---|---|
| `active_core` | `ip/active_core.sp` | the drawn core: `lna_core`, `npn_pair` and `trim_dac` with the nets `g`, `s`, `casc` and `ibias` that join them |
| `lna_core` | `ip/lna_core.sp` | M1 (130 um, L 0.13 um), cascode M2, gate-source MIM, bias replica MB and the 3 kohm rppd gate resistor RB |
| `npn_pair` | `ip/npn_pair.sp` | QA (two unit emitters, each with its own rsil R_u), replica QB, RBB and 2 RBB in QB's collector-base link, coupling and filter MIMs |
| `trim_dac` | `ip/trim_dac.sp`, written by `ip/trim_dac.py` | PMOS unit sources of 2.5 uA in 1-2-4-8 segments, a half-unit offset sink, CMOS switch drivers, `lin_en` |
| `bias_ref` | `ip/bias_ref.sp` | constant-gm beta multiplier without an amplifier, start-up, the `ilna` mirror, the DAC's reference with its own temperature law and start-up, and the power-down switches with the clamp of `ilna` |
| `lna_match` | `ip/lna_match.sp` | C_IN, tank C_T, de-Q resistor R_Q, C_O, supply and cascode-gate bypass |
| `coil` | `ip/coil.sp` | L with series R for Q = 10 at 2.44 GHz, and `lna_coils` with Lg, Ls (tapped 40 % below `s` for the npn pair) and Ld off the core |
| `arete_lna` | `ip/arete_lna.sp` | the IP, with the coils and the estimated loads of the wires to them |

| port | direction | function |
|---|---|---|
| `rfin` | in | RF input, 50 ohm |
| `rfout` | out | to the mixer's gate |
| `t0` to `t3` | in | trim code of the npn bias, `t3` is the MSB |
| `lin_en` | in | high turns the npn pair on, low turns the DAC off (pair off, lower power) |
| `en` | in | high is on, low is power-down; from the radio's sequencer, not from the trim register |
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

Each drawn cell has a short script in `layout/` that takes its devices and nets from the
block's schematic and holds only its placement and wiring: `core.py` for `active_core`,
`bias_ref.py` and `lna_match.py`. They share `layout/draw.py`, which holds the kit's layer and
rule tables, the PCell call (MOS, resistors and MIMs from the kit's PCells, `npn13G2` from
`sg13g2_pr.gds`), the wire helpers and the LEF writer. `make layout` writes each GDS to
`build/gds/` and its LEF abstract to `build/lef/`. Areas are as `signoff` reports them in the
run named in Results.

| cell | size | area | arrangement |
|---|---|---|---|
| `active_core` | 173 by 88 um | 15,168 um2 | M1 as fingers with MB beside it and dummies at its ends, QA's units beside QB in one orientation, the DAC's units in a common-centroid array with dummy gates on field oxide |
| `bias_ref` | 150 by 148.7 um | 22,302 um2 | MN1 centred among MN2A to MN2D, and the DAC reference's cores likewise, in rows with dummies; MP1 beside MP2, single fingers, with XMOUT's 37 fingers in the same row; start-up and power-down on the right over the resistors; `ilna` and `idac` leave on the edge that faces the core |
| `lna_match` | 125.2 by 134.8 um | 16,877 um2 | C_IN at the left edge with `rfin` towards the pad and `gin` up towards Lg, C_T with C_O over it, `out` up towards Ld and the core, `rfout` on the right towards the mixer, a vss strip between the input's and the output's columns, the bypass MIMs along the rails |

The DC devices of `bias_ref` are drawn with few fingers, because each finger is an extracted
device in every two-tone (`doc/design_review.rst`, T1). Its dummies, and those of the core's DAC
array, are gates on field oxide, which extract as no transistor. `make rules` measures LU.b and the wide-metal spacing on all
three cells.

![active_core](doc/layout.png)

![bias_ref](doc/layout_bias_ref.png)

![lna_match](doc/layout_lna_match.png)

## Results

All figures in this section come from one run unless they name another: `bash .ci/run` on a
clean clone of commit b834830, on 2026-12-25, with an empty HOME. Its verdicts were SIGNOFF
PASS for `active_core`, `bias_ref`, `lna_match` and `arete_linear`. Every analog bench of
`arete_linear` simulates the three drawn cells extracted from their layouts (capacitance), with
the coils, the wires between the cells and the mixer load on the schematic. The worst corner
is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot, over trim codes 0 and 15 where the row
says so. The aims and the power-down rows are the project's own rows beyond the specification
(`signoff/arete_linear.toml`); the aims gate nothing, and the power-down rows are binding.

| row | limit | aim | tt | worst corner | status |
|---|---|---|---|---|---|
| gain | >= 10 dB | >= 12 dB (`gain_aim`) | 14.05 dB | 12.20 dB (ss_cold) | met, aim met |
| noise_figure | <= 4.5 dB | <= 1.9 dB at tt | 1.72 dB | 2.14 dB (ss_hot) | met, aim met |
| s11 | <= -7 dB | <= -14 dB (`s11_aim`) | -17.2 dB | -14.54 dB (ff_hot) | met, aim met |
| k_factor | >= 1 | | 26.5 | 20.3 (ff_hot) | met |
| delta | <= 1 | | 0.973 | 0.976 (ss_cold) | met |
| iip3_best | >= -4 dBm | >= 10 dBm at tt (`iip3_aim`) | 11.48 dBm (code 6) | 1.49 dBm (ss_hot, code 7) | met, aim met |
| iip3_held | >= -6 dBm | >= 4 dBm (`held_aim`) | 11.48 dBm (code 6) | 1.28 dBm (ss_hot, code 5) | met, aim missed at ss_hot and ff_hot |
| IM3 sideband balance at the best code | | <= 3 dB at tt (`im3_balance`) | 1.56 dB | tt only | aim met |
| supply_power | <= 16 mW | <= 11.5 mW at tt | 10.66 mW | tt only | met, aim met |
| cancellation_gain (stretch) | >= 6 dB | | 10.55 dB | tt only | met |
| input_p1db (stretch) | >= -18 dBm | | -10.98 dBm | -11.80 dBm (ss_hot) | met |
| model_agreement | <= 1.5 dB | | 0.10 dB (model 11.58, transistors 11.48 dBm) | tt only | met |
| dac_monotonic | >= 0.1 LSB, 20 seeds | | 0.383 LSB | 0.266 LSB (ff_cold) | met |
| startup_fast | >= 0.95 | | 1.00 | 1.00 | met |
| startup_slow | >= 0.95 | | 1.00 | 1.00 | met |
| startup_en | >= 0.95 | | 1.00 | 1.00 | met |
| pd_current_tt, pd_current | <= 1 uA at tt, <= 5 uA | | 0.036 uA | 0.95 uA (ff_hot) | met |
| turn_on | <= 1000 ns | | 490 ns | 690 ns (ss_hot) | met |
| function_tt | >= 10 dB | | 14.18 dB | tt only | met |
| function | >= 10 dB | | 14.18 dB | 12.42 dB (ss_cold) | met |
| logic_bench | 0 failures, 110 checks | | 0 | no corners | met |
| logic_reset | 0 unknown outputs | | 0 | no corners | met |
| flow_route | 0 violations | | 0 | flow's own corners | met |
| flow_slack_slow | >= 0 ns | | 0.466 ns (hold) | 1.08 V, 125 C library | met |
| flow_slack_fast | >= 0 ns | | 0.194 ns (hold) | 1.32 V, -40 C library | met |

`signoff/active_core.toml` judges the `function` row again with the core's DRC, LVS and
extraction, and `signoff/bias_ref.toml` and `signoff/lna_match.toml` judge `startup_fast` and
`s11` with DRC, LVS, extraction and LEF abstracts of their cells. In the `function` bench the
trim register's RTL runs under `d_cosim` in Icarus from its reset at power-up and drives the
trim pins through 1 kohm with 100 ps edges. The faults `dac_msb_short` (`dac_monotonic` reads
-0.137 LSB at ff_cold), `startup_dead` (`startup_fast` reads 1.7e-3 at ss_cold),
`pd_clamp_polarity` (`pd_current` reads 8.23 uA at ff_hot), `reset_value` (`logic_bench` reads 9
failures) and `layout_tie` (the LU.b check of `make rules`) were each caught. `startup_dead`
reads 1.7e-3 and not near 2.8e-5 as on the schematic, because on the 100 ns ramp the drawn
reference starts partly through its own wiring (`doc/failures.rst`, "Reference started by its
own wiring"); `signoff/pending` lists it.

In the first drawing of the matching network the input's column stood 0.8 um from the
output's, and Rollett's K fell from 26.5 to 1.76 at tt and 1.61 at ff_hot (clean-clone run of
a924cbf), with S11 at tt at -16.4 dB. A vss strip on Metal5 and TopMetal1 now runs between
the columns, and the extraction holds no coupling between the input's nets and the output's:
K reads 26.5 at tt and 20.3 at ff_hot, as with the network on the schematic (CI run of
d43843f), and the gain at tt rose from 13.86 to 14.05 dB (`doc/failures.rst`, "Input and
output side by side in the matching network"). The IIP3 at the best code reads 11.48 dBm at
tt, against 11.22 dBm with the bias reference and the network on the schematic (d43843f).

One aim is missed. With the held code the IIP3 reads 1.28 dBm at ss_hot and 3.38 dBm at
ff_hot, against the aim of 4 dBm. At those corners even the best code reads only 1.49 and
3.47 dBm with both sidebands within 0.1 dB, so no law of the DAC's current can reach the aim
there. The three attempts are in `doc/failures.rst`, and the row stays in `signoff/pending`.

The tanks were retuned on the extracted core so that ss_cold, the corner whose resonances sit
lowest, meets the gain and S11 aims (`doc/design_review.rst`, T5). `make wide` sweeps gain
and S11 from 1.8 to 3.2 GHz at tt, ss_cold and ff_hot for codes 0 and 15 on the extracted
core (record of commit 23cb838, outside CI, matching network on the schematic). At code 0 the
gain peaks at 2.38, 2.46 and 2.56 GHz and S11 is lowest at 2.42, 2.49 and 2.57 GHz at ss_cold,
tt and ff_hot.

![wide sweep](doc/wide_sweep.png)

The two IM3 sidebands come within 3 dB because QA's emitters return to a tap 40 % of the way
down Ls and not to M1's source. `doc/sidebands.rst` records how the lower sideband was traced
(the model with each device's second-order terms removed, and ideal shorts at 2f0 and at the
beat on each node) and what each fix read. At tt and code 6 the sidebands read 11.48 and
13.05 dBm (7.3 and 5.1 uV at the mixer gate) in the CI run, against 5.91 and 8.94 dBm at code
10 before the tap (`signoff sim` on commit 23cb838).

### Trim

The `iip3` bench picks the code on the Verilog-A model (`doc/model.rst`): it sweeps the
extracted input stage at the corner, fits the model's polynomials, runs the model's two-tone
at all 16 codes, and reads the model's pick on transistors. Tones are -30 dBm each at 2.44 and
2.46 GHz, and every read checks that two consecutive 50 ns windows agree within 0.1 dB.
`iip3_held` makes the pick at 27 C and 1.2 V of the corner's process and holds it at the
corner. In the CI run:

| corner | model's pick | model there | transistors there | lower, upper sideband | held code, IIP3 |
|---|---|---|---|---|---|
| tt | 6 | 11.58 dBm | 11.48 dBm | 11.48, 13.05 dBm | 6, 11.48 dBm |
| ss_cold | 5 | 6.41 dBm | 7.20 dBm | 10.23, 7.20 dBm | 5, 7.20 dBm |
| ss_hot | 7 | 1.35 dBm | 1.49 dBm | 1.57, 1.49 dBm | 5, 1.28 dBm |
| ff_cold | 7 | 8.59 dBm | 7.76 dBm | 7.76, 8.06 dBm | 6, 7.26 dBm |
| ff_hot | 7 | 4.00 dBm | 3.47 dBm | 3.50, 3.47 dBm | 6, 3.38 dBm |

The model is within 0.83 dB of the transistors at every corner; only tt is a row. The model's
map at every corner, in the same run, is below (IIP3 in dBm, model, extracted core), and
`doc/code_map.png` plots it with the transistors' reads at the best and the held code.

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9 | 1.5 | 3.1 | 4.9 | 7.0 | 9.6 | **11.6** | 10.7 | 9.4 | 8.5 | 8.0 | 7.7 | 7.5 | 7.4 | 7.4 | 7.4 |
| ss_cold | 0.6 | 1.0 | 2.5 | 4.3 | 6.1 | **6.4** | 5.2 | 3.9 | 2.9 | 2.1 | 1.5 | 1.1 | 0.7 | 0.4 | 0.1 | -0.1 |
| ss_hot | -1.2 | -0.8 | -0.1 | 0.5 | 0.9 | 1.2 | 1.3 | **1.4** | 1.3 | 1.2 | 1.1 | 0.9 | 0.8 | 0.6 | 0.5 | 0.3 |
| ff_cold | 3.1 | 3.3 | 4.0 | 4.8 | 5.8 | 6.9 | 8.0 | **8.6** | 8.2 | 7.4 | 6.5 | 5.8 | 5.1 | 4.5 | 4.0 | 3.6 |
| ff_hot | 0.8 | 1.2 | 2.1 | 2.8 | 3.4 | 3.7 | 4.0 | **4.0** | 4.0 | 3.9 | 3.8 | 3.6 | 3.5 | 3.3 | 3.1 | 2.9 |

![code map](doc/code_map.png)

With the tap on Ls the peak at tt is sharp, 1 to 2 dB above its neighbours in the model, and
the hot corners are nearly flat from code 5 to 10. `make map`
records the model's IIP3 at every code and corner on long transistor records, and `make
map-fault` shows that under `dac_msb_short` the map at tt changes from code 8 up. Both were
last run on commit ad99466, before the tanks and the tap, and are in `doc/model_map.rst` and
`doc/model_map.png`.

The DAC's reference has a temperature law of its own, so that a code chosen at 27 C and 1.2 V
still lands near the best code at -40 and 85 C (`doc/design_review.rst`, T4). The
constant-gm unit alone left the held code with 3 to 6 times the current that cancels at
-40 C. The reference is three copies of a constant-gm core on rppd less two copies of the same
core on rsil, whose higher temperature coefficient makes the difference rise steeply with
temperature. It has a start-up of its own. `dac_law` (`design/dacref.toml`, `signoff sim` on
commit e1e4e0b, `bias_ref` on the schematic) reads the DAC reference's current at the corner
over its current at 27 C and 1.2 V of the same process:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| law | 1 (11.06 uA) | 0.28 | 1.62 | 0.12 | 1.94 |

Every held code lies within two codes of its corner's best code, and every best code lies in
5 to 7, inside the 2 to 13 that the trim range keeps clear. The law rests on the ratio of rsil
to rppd, which the kit's resistor corners move (`doc/crossings.rst`).

With the pair off the IIP3 reads 0.94 dBm at tt, so the cancellation gains 10.55 dB. CI reads
the pair off beside the best code, and the -35 and -25 dBm levels and the -60 dBm floor are a
record outside CI, `make levels` (`design/levels.toml`), which feeds the datasheet's two-tone
plot. In `make levels` on the tree of commit b834830 (`signoff sim`, 2026-12-25) the IIP3 at tt
and code 6 read 10.53 dBm with -35 dBm tones, 11.48 dBm with -30 dBm tones and 9.80 dBm with
-25 dBm tones, an IM3 slope of 3.14 dB/dB, and the IM3 with -60 dBm tones, which bounds the
numerical floor, lay 87.6 dB below the IM3 that an IIP3 at the -4 dBm limit would give at
-30 dBm.

### Modes, power-down and turn-on

| mode | `en` | `lin_en` | supply current at tt (without the mixer) | worst corner |
|---|---|---|---|---|
| normal, code 15 | 1 | 1 | 8.89 mA | tt only |
| pair off | 1 | 0 | 8.77 mA | tt only |
| power-down | 0 | any | 0.036 uA | 0.95 uA (ff_hot) |

The normal and pair-off currents come from the `power` bench after power-up, and the
power-down current from the `pd` bench: `en` low from the start, a 100 us transient read over
its last 20 us and checked against the 20 us before, with the mixer on a supply of its own.
While `en` is low the mirrors of both references are off, the start-up stack's path is cut,
and XMCLAMP holds `ilna` at vss, so that MB cannot turn XMOUT's leakage into a gate voltage that
M1 copies 26 times (`doc/design_review.rst`, T3). The figure includes M1's own off-current.
The planted fault `pd_clamp_polarity` drives the clamp from the wrong polarity of `en`, and
`pd_current` reads 8.23 uA at ff_hot under it.

The `turn_on` bench holds the supply up, raises `en` at 30 ns and reads the gain from tone
bursts of 22 ns, one before `en` and then every 100 ns from 300 ns to 1 us, and again at 1.6 and
1.7 us, where the gain must agree within 0.05 dB. Turn-on ends at the first burst after the last
one more than 0.5 dB from the final gain, so each figure is an upper bound, by up to 100 ns: 490
ns at tt and ss_cold, 690 ns at ss_hot, 290 ns at ff_cold and 390 ns at ff_hot. `ilna` settles
within 1 % in 305 to 681 ns after `en` (`startup` bench, `ilna_on_ns`), and QA's bias in 1379 to
2027 ns (`pair_on_ns`), because the DAC reference's long devices settle slowly
(`doc/failures.rst`, "The pair's bias after en"). QA's bias barely moves the gain, but the IIP3
of the first 2.1 us after `en` is not specified. The `function` bench starts the whole IP in
power-down at every corner, raises `en` at 120 ns and reads its gain at the end, with the trim
register's RTL driving the pins. The `startup` bench also starts the reference from `en` with
the supply up: `startup_en` reads 1.00 at every corner.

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
bench also prints `zero_state_ratio`, the reference's current held in its zero-current state at
full supply as a share of its on state. In the CI run it is 5.5e-6 at ss_cold, 4.4e-4 at tt and
6.3e-3 at ff_hot, with the reference extracted. The start-up circuit is needed wherever that
share is small. The DAC's reference has a start-up of its own, and the bench reads its current
after both ramps as well (`dac_fast_ratio`, `dac_slow_ratio`), 1.00 at every corner in the same
run.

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
| `make` | runs every bench at tt in one `signoff sim` call, side by side with one ngspice thread each, and prints one table of their rows; in a fresh clone of b834830 with an empty HOME it took 225 s on 8 cores |
| `make test` | the test command: the pytests, `make rules`, `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make layout` | writes `ip/trim_dac.sp`, and the GDS of `active_core`, `bias_ref` and `lna_match` in `build/gds/` with their LEF abstracts in `build/lef/` |
| `make rules` | the project's own LU.b and wide-metal spacing measure on each drawn cell's GDS |
| `make probes`, `make mismatch` | noise shares, device currents and the operating-point check, and 10 mismatch seeds at tt, on the schematic |
| `make long` | every code on long two-tone records at each corner, which set the CI record lengths (`doc/settling.rst`) |
| `make crossings` | the corner crossings of the specification (`doc/crossings.rst`) |
| `make wide` | gain and S11 from 1.8 to 3.2 GHz at tt, ss_cold and ff_hot, codes 0 and 15, on the extracted core; writes `doc/wide_sweep.png` |
| `make logic`, `make flow` | the trim register's testbench and reset test in Icarus, and its stock OpenROAD flow |
| `make model`, `make cosim` | compile the Verilog-A model with OpenVAF, and the register's `d_cosim` wrapper with Icarus |
| `make map-fault`, then `make map` | the model's map at tt under `dac_msb_short`, then its IIP3 at every code and corner with the transistors at each pick, the fault's map beside tt's; writes `doc/model_map.rst` and `doc/model_map.png` |
| `make datasheet` | the datasheet's plots in `doc/`, the code map among them, from a recorded run: `RUN` (default `build/signoff`), and `NOISE_RUN` for the noise sweeps |
| `make sizing` | reruns the kit sweeps and `size.py` |
| `bash .ci/run` | installs what the project uses and runs `make test` |

The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`, which lists every row
not met and every part not built yet.

The whole `.ci/run` took 1195 s on 8 cores in the run above, with nothing else running on the
machine, against the 30 minutes it must stay within. The four configurations run side by side,
and `make test` prints each one's seconds: `signoff run` took 706 s for `active_core`, 1142 s for
`arete_linear` (1074 s of benches and 68 s of faults), 144 s for `bias_ref` and 150 s for
`lna_match`, and the pytests 21 s. Two later clean-clone runs of the same benches, on commits
f1e7338 and 29599dc, took 1282 s and 1428 s, so the margin to 30 minutes is 6 to 10 minutes on
this machine. `signoff` shares its slots evenly among `arete_linear`'s four
faults, so `make test` gives it four slots a core, and the `iip3` and `p1db` benches run their
decks side by side. All runs start together and share the cores, so each long run ends near the
end of the whole: the CI runs of commit 9459f91 failed when `iip3`, `iip3_held` and `p1db` at
ss_cold passed the 30 minutes that `signoff` allows a run. The DAC array's dummies, drawn since
as gates on field oxide, and `p1db`'s tolerance took the time down (`doc/failures.rst`, "Tied
dummies in every transient"). The clean-clone run of commit ee54efe, the first with every leaf
drawn, was stopped after 50 minutes, and that of d535733 took 1839 s (`doc/failures.rst`, "A
tone through turn-on in every function run", and `doc/design_review.rst`, T1).

## Repository

| folder | contents |
|---|---|
| `ip/` | the blocks, one subcircuit a file, and the DAC's generator |
| `layout/` | one layout script a drawn cell, the module they share, the PCell helper, the rule measure and the layout plot |
| `benches/` | one ngspice deck or command a bench, and the mixer load they share |
| `model/` | the Verilog-A transconductor and the netlist that places it in the amplifier's linear network |
| `tools/` | IIP3, settling, S-parameter, compression and coefficient measurements and the model's parameter fit, with their pytests in `tests/` |
| `design/` | configurations and scripts for the records outside CI (long runs, probes, crossings, the model's map, the wide sweep, the sideband experiments, the DAC reference's law) |
| `sizing/` | kit sweep decks, their generated tables and `size.py` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytests, the rule cases and their generator in `cases/`, the planted faults in `faults/` |
| `rtl/` | the trim register, its testbench, reset test and `d_cosim` wrapper |
| `flow/` | the register's stock OpenROAD flow script, its configuration and SDC |
| `doc/` | the datasheet and its plots with their script `plots.py`, the model and its map, the design review table, the design failures, the settling and crossing records |

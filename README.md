# Orobal

Orobal is an inductorless receive front-end IP for a multi-standard radio SoC on IHP SG13G2. It
takes a single-ended antenna signal from 0.4 to 2.4 GHz and delivers a differential IF, with no
off-chip balun. In high gain (HG) a noise-cancelling common-gate/common-source balun LNA drives a
tail-less double-balanced Gilbert mixer. The LNA has a local feedback transistor around its CG
device, so its input conductance is gmCG(1 + gmFB·RLCG) and the match costs less current, and its
CS device is admittance-scaled by n = 6 to cancel the CG noise. In low gain (LG) the LNA is off and
a unity-gain resistive-feedback inverter balun drives a second input pair of the same mixer. A
mirror bias block and a mode decoder of kit standard cells complete the IP. Everything runs from
one 1.2 V supply (1.08 to 1.32 V), from -40 to 85 C.

```
             pad (bench)                   +--------+  lna_outp (CG, +)  +------------------+
 RF source --[1.5 nH, 300 fF]--+-- rfin ---| lna    |------------------->| mixer            |-- ifp
  50 ohm                       |     +-----| CG, FB |  lna_outn (CS, -)  |  HG pair         |-- ifn
                               |     |     | CS, Rp |------------------->|  LG pair         |
                               |     |     +--------+                    |  switching quad  |<- lop, lon
                               |     |     +--------+  bout (-)          |  rsil loads      |
                               +-----|-----| balun  |------------------->|                  |
                                     +---->| Rf     |  rfin (+) -------->|                  |
                                           +--------+                    +------------------+
 iref 50 uA --> bias --> vb_cg vb_fb vb_cs vb_bal vb_mhg vb_mlg vb_lo
 hg, en ------> ctrl --> hg_en hg_enb lg_en lg_enb --> bias, lna
```

## Results

The last `.ci/run` on a clean clone (commit 356b0a5, 2026-12-22, 27 min 1 s on 8 cores while
one simulation outside CI shared the machine) ended each configuration with these verdicts:

```
SIGNOFF PASS balun: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS bias: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS lna: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS orobal: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Every row of the specification is met at every corner, with the LNA, the inverter balun and the
bias block drawn and extracted, the mixer and the mode decoder simulated as schematics, and
estimated wire loads on the routes between blocks. All four planted faults are caught. In that
run the spec check of the models configuration took 908 s and its three faults 589 s, most of
it the model fault rerunning the model bench at five corners, two at a time.

signoff/pending still lists one case, which CI does not run because it lies outside the
specification's corners: at ff, 1.08 V, 85 C with wcs passives, a crossing of the
specification's ranges, the LNA's CG device leaves saturation and the balun rows and HG
rejection miss (see below). It is not mended, so the IP is not ready for a release although
every configuration passes.

The table holds the worst figure of each row at each corner from that run's `signoff run
signoff/orobal.toml`, made into Markdown by `python3 -m meas.table VALUES --source "extracted
core"`. In every run the LNA, balun and bias are their extracted layouts (each run folder's
cells.spice holds them, and the log names only ctrl and the mixer as simulated from SPICE),
although signoff's values.csv labels the rows "schematic". The mismatch rows are the worst of
30 fixed seeds at tt. The model rows come from the Verilog-A model fitted at each corner to
block simulations of the extracted core, and the logic rows from the decoder's RTL, its kit
cells and its routed layout. The project's own rows follow the locked ones.

| Row | Limit | tt | ss_cold | ss_hot_lowr | ss_hot_highr | ff_cold | Worst | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≥ 16 dB | 18.78 |  |  |  |  | 18.78 (tt) | extracted core |
| conversion_gain_hg | ≥ 16 dB | 18.78 | 18.54 | 16.51 | 17.86 | 19.96 | 16.51 (ss_hot_lowr) | extracted core |
| power_hg | ≤ 19 mW | 11.7 |  |  |  |  | 11.7 (tt) | extracted core |
| s11_hg | ≤ -8 dB | -13.24 | -13.36 | -13.03 | -12.17 | -12.75 | -12.17 (ss_hot_highr) | extracted core |
| s11_lg | ≤ -8 dB | -16.29 | -17.23 | -17.45 | -18.61 | -14.61 | -14.61 (ff_cold) | extracted core |
| s11_hg_stretch | ≤ -12 dB (stretch) | -13.24 |  |  |  |  | -13.24 (tt) | extracted core |
| nf_lna | ≤ 5 dB | 3.665 | 2.93 | 4.586 | 4.269 | 2.821 | 4.586 (ss_hot_lowr) | extracted core |
| balun_gain | ≤ 1 dB | 0.06143 | 0.2575 | 0.3284 | 0.7696 | 0.2467 | 0.7696 (ss_hot_highr) | extracted core |
| balun_phase | ≤ 6 deg | 2.868 | 0.379 | 1.708 | 0.3275 | 3.998 | 3.998 (ff_cold) | extracted core |
| psrr | ≥ 35 dB | 48.28 | 43.18 | 49.95 | 42.22 | 46.74 | 42.22 (ss_hot_highr) | extracted core |
| psrr_mismatch | ≥ 35 dB | 36.44 |  |  |  |  | 36.44 (tt) | extracted core, worst of 30 seeds |
| stability_lna | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| stability_balun | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| startup_balun | ≤ 2000 ns | 1341 | 1604 | 1520 | 1243 | 1242 | 1604 (ss_cold) | extracted core |
| iip3_hg | ≥ -14 dBm | -2.668 | -4.338 | -2.471 | -4.727 | -2.061 | -4.727 (ss_hot_highr) | model fitted to the extracted core |
| model_agreement | ≤ 1 dB | 0.3714 | 0.2807 | 0.3507 | 0.8624 | 0.2799 | 0.8624 (ss_hot_highr) | model fitted to the extracted core |
| p1db_lg | ≥ -8 dBm (stretch) | -3.78 | -5.327 | -3.836 | -4.972 | -3.927 | -5.327 (ss_cold) | model fitted to the extracted core |
| logic_bench | ≤ 0 | 0 |  |  |  |  | 0 (tt) | RTL in Icarus, kit cells in ngspice |
| logic_reset | ≤ 0 | 0 |  |  |  |  | 0 (tt) | RTL in Icarus, kit cells in ngspice |
| flow_routed | ≤ 0 | 0 |  |  |  |  | 0 (tt) | routed decoder in OpenSTA |
| flow_slack_slow | ≥ 0 ns | 4.688 |  |  |  |  | 4.688 (tt) | routed decoder in OpenSTA |
| flow_slack_fast | ≥ 0 ns | 4.283 |  |  |  |  | 4.283 (tt) | routed decoder in OpenSTA |
| conversion_gain_lg | ≥ 0 dB (stretch) | 7.534 | 8.703 | 4.971 | 5.069 | 9.487 | 4.971 (ss_hot_lowr) | extracted core |
| stability_lna_open | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| stability_balun_open | ≥ 45 deg | 88.57 | 88 | 92.67 | 90.51 | 85.03 | 85.03 (ff_cold) | extracted core |
| stability_lna_short | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| stability_balun_short | ≥ 45 deg | 84.05 | 83.62 | 88.48 | 86.21 | 80.6 | 80.6 (ff_cold) | extracted core |
| balun_gain_mismatch | ≤ 1 dB | 0.2255 |  |  |  |  | 0.2255 (tt) | extracted core, worst of 30 seeds |
| balun_phase_mismatch | ≤ 6 deg | 3.314 |  |  |  |  | 3.314 (tt) | extracted core, worst of 30 seeds |
| powerdown_current | ≤ 75 uA | 57.18 | 55.86 | 57.2 | 56.19 | 57.06 | 57.2 (ss_hot_lowr) | extracted core |
| device_voltage_hg | ≤ 1.65 V | 1.321 | 1.318 | 1.253 | 1.232 | 1.412 | 1.412 (ff_cold) | extracted core |
| device_voltage_lg | ≤ 1.65 V | 1.308 | 1.308 | 1.241 | 1.22 | 1.399 | 1.399 (ff_cold) | extracted core |
| device_voltage_pd | ≤ 1.65 V | 1.2 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 (ff_cold) | extracted core |
| device_voltage_hg_supply | ≤ 1.32 V (stretch) | 1.321 | 1.318 | 1.253 | 1.232 | 1.412 | 1.412 (ff_cold) | extracted core |
| device_voltage_lg_supply | ≤ 1.32 V (stretch) | 1.308 | 1.308 | 1.241 | 1.22 | 1.399 | 1.399 (ff_cold) | extracted core |
| junction_forward | ≤ 100 mV | 0.3148 | 0.3674 | 0.3495 | 0.2367 | 0.3101 | 0.3674 (ss_cold) | extracted core |
| turnon_hg | ≤ 3000 ns | 1773 | 2541 | 1983 | 2304 | 1488 | 2541 (ss_cold) | extracted core |
| turnon_lg | ≤ 1500 ns | 623.6 | 751.8 | 556.8 | 727.6 | 681.5 | 751.8 (ss_cold) | extracted core |
| model_compression | ≤ 1 dB | 0.4404 | 0.2769 | 0.3902 | 0.9069 | 0.3476 | 0.9069 (ss_hot_highr) | model fitted to the extracted core |

Project rows run outside CI, as make targets whose results are recorded:

| Row or record | Limit | Figure at tt | Target | Record |
|---|---|---|---|---|
| psrr_lo_running, 5 MHz ripple with the LO running, worst of HG and LG | ≥ 35 dB (stretch) | 102.7 dB (HG 107.2 dB) | `make psrr-lo` (28 CPU minutes) | doc/curves/psrr_lo_running.csv |
| HG IIP3 of the transistors, two tones at -25 dBm | none, against the model's -2.67 dBm | -5.44 dBm | `make two-tone` (6 CPU minutes) | doc/records/two_tone.txt |
| LG start-up with the LO running, 3 us, judged on means over each LO period | none, against startup_balun (1341 ns with the LO held) | 1344 ns | `make startup-lo` (about 3 CPU hours) | doc/records/startup_lo.txt |

Budgets of the architecture that the design still misses, with no row of the specification
failing, each after three recorded attempts (doc/design_notes.rst):

- HG conversion gain at ss_hot_lowr is 17.14 dB on the schematic and 16.51 dB extracted, against
  a budget of 17.5 dB. The mixer loses 1.4 dB there against tt because the HG pair's gm falls at
  85 C at fixed current and I/gm, and its load drop is already at its limit at ss_hot_highr.
- The LNA noise figure at ss_hot_lowr is 4.59 dB extracted against 4.5 dB (4.47 dB on the
  schematic). Figures before 2026-12-22 read 0.14 dB high, because ngspice put the bench's
  source resistor at 317 K (doc/design_notes.rst, Benches).
- Supply rejection under mismatch in LG: the worst of the row's 30 seeds gives 36.4 dB on the
  extracted core against a budget of 38 dB. Over 300 seeds the worst LG seed gives 33.0 dB and
  6 of 300 fall under the row's 35 dB, so the row holds on its own seeds with little margin.
- The switch gates of the mixer reach 1.41 V at ff_cold with the LO running, within the 1.65 V
  gate rating of the kit's process specification but above the 1.32 V supply (stretch rows
  device_voltage_hg_supply and device_voltage_lg_supply).

The model reads the HG conversion gain 0.28 to 0.37 dB above the transistors at four corners and
0.86 dB above at ss_hot_highr, where the IF headroom is smallest, so model_agreement holds there
with 0.14 dB to spare. Its IIP3 is 2.8 dB optimistic at tt against the transistors' two-tone run,
and its LG gain 1.4 dB high. doc/design_notes.rst (Model) gives the fit and these limits.

The crossing runs (`make crossings`, outside CI, extracted core) are recorded in
doc/crossings.rst. At ff, 1.08 V, 85 C with wcs passives the CG device leaves saturation, and
balun_gain (2.56 dB), balun_phase (7.1 degrees) and psrr (33.6 dB) miss there. That case stands
in signoff/pending. The `startup` log notes that the operating point of its ramped run, taken at
VDD = 0, converged only through ngspice's transient fallback. That point is the powered-down
start of the ramp, and the full-supply run it is judged against has a converged operating point
at every corner.

## Drawn blocks

layout/core.py draws the LNA, the balun and the bias block from the kit's PCells, which
layout/pcells.py makes one at a time in KLayout from the table in layout/devices.csv. The wires
are drawn by hand in the script. `make layout` builds build/gds/*.gds, which is never committed.

| Block | Area | Matching | Own configuration and row |
|---|---|---|---|
| `lna` | 21,740 um2 | RLCG, RLCS and the first coupling resistors as 17 rppd units in one row with a dummy at each end. CG, FB and CS in one row over their loads | signoff/lna.toml, lna_nf (noise figure at 2.4 GHz) |
| `balun` | 3,303 um2 | none needed | signoff/balun.toml, balun_s11_lg (LG S11) |
| `bias` | 94,757 um2 | PMOS mirror units in one row with the master in the middle and a dummy at each end. Reference pair and NMOS replicas each in a row with dummies | signoff/bias.toml, bias_startup_lg (LG start-up) |

Each configuration runs KLayout DRC with the kit's deck (zero errors), Magic extraction and
netgen LVS, and its row on the extracted block inside the schematic front-end. The loss of every
row against the schematic is tabled in doc/design_notes.rst.

![LNA layout](doc/layout_lna.png)
![Balun layout](doc/layout_balun.png)
![Bias layout](doc/layout_bias.png)

The PNGs are made by `make layout-png` (layout/png.py in KLayout).

## Model

model/orobal.va is the Verilog-A model of one gain mode, compiled by OpenVAF (`make model`) and
loaded in ngspice as an OSDI device. It reads like the block equations: a noiseless input
admittance with a white noise voltage at rfin fitted to the LNA noise figure, a transconductance
that compresses as a tanh, a multiplier by a tanh of the LO difference, and the IF output
resistance and capacitance about the IF common mode. It uses no event function.

The `model` bench (`python3 -m model.bench`, a command bench with the blocks in its `cell` list)
runs at each corner on signoff's own netlist, so the drawn blocks are simulated extracted. It
simulates the transistors with the LO held at the switch gates (benches/model/small.sp and
levels.sp), fits one model card a mode (model/fit.py), runs the model (behaviour.sp: a level
sweep for P1dB, two tones for IIP3, and .noise), and compares it with two transistor conversion
runs at -40 and -22 dBm (conversion.sp). It prints iip3_hg_dbm, p1db_lg_dbm, gain_error_db and
compression_error_db, and writes the fitted cards and the model's curves into its run folder.
It takes about 6 CPU minutes a corner.

The planted fault tests/faults/if_load_half_width.patch draws both IF loads at half width. The
IF common mode falls to 0.36 V at tt, the transistors still give 18.7 dB there, and the model,
which cannot see the quad leave saturation with the LO held, reads 2.3 dB high, so
model_agreement fails.

## Decoder

blocks/ctrl.sv is the decoder's SystemVerilog RTL, beside blocks/ctrl.spice, the four kit
standard cells that the front-end simulates. The `logic` bench (`python3 -m meas.logic`) runs
the self-checking Icarus testbench benches/ctrl_tb.sv against a reference table over every
input state, 0, 1, x and z, and a reset test that holds en low with hg unknown and counts every
unknown output. It then steps the kit-cell decoder (benches/ctrl_cells.sp) through the four
input states at tt with real edges and the bias and LNA switch gates as load, and counts every
output that differs from the RTL or sits more than 10% from a rail. The `flow` bench
(`bash flow/run.sh`) takes the RTL through the kit's stock OpenROAD flow (flow/ctrl/) to a
routed, filled layout, with a 10 ns virtual clock and input and output delays on every port, and
times it with the slow and fast Liberty, each loaded alone, with a 5% derate. A port that starts
or ends no timed path fails the run. The planted fault tests/faults/lg_en_without_en.patch
decodes lg_en from hg alone, and the reset test counts its unknowns.

## Use

Run the main bench at the typical corner (it prints `gain_hg_db`, `power_mw`, `gain_lg_db` and
the IF common mode of each mode):

```
make conversion
```

Run the tests (pytest on the measurements, then the layouts, the model and `signoff run` on
every configuration in signoff/):

```
make check
```

Each command makes what it needs when it is missing: a Python venv in build/venv from
requirements.txt (the system Python may refuse pip installs), the gm/ID tables and the drawn
layouts. The venv's bin leads PATH inside make, because signoff runs the benches' Python posts
as `python3`. PDK_ROOT defaults to /opt/pdk. Add `CORNER=ss_hot_highr` to run another corner.

Runs outside CI, each of which records its result in the repository:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | every bench at the three crossing corners | doc/crossings.rst |
| `make curves` | conversion gain against RF frequency at tt, S11, noise figure and supply rejection against frequency at every corner, the model's curves at tt | doc/curves/*.csv |
| `make plots` | the datasheet's curves from doc/curves/ | doc/curve_*.png |
| `make psrr-lo` | supply rejection with the LO running at tt (stretch row psrr_lo_running) | doc/curves/psrr_lo_running.csv |
| `make two-tone CORNER=tt` | the transistors' HG two-tone intercept at one corner | doc/records/two_tone_CORNER.txt |
| `make psrr-seeds` | supply rejection over 300 mismatch seeds at tt | doc/records/psrr_seeds.txt |
| `make startup-lo` | LG start-up with the LO running | doc/records/startup_lo.txt |
| `make flow` | the decoder's OpenROAD flow alone | build/flow/ |
| `make layout-png` | the layout PNGs | doc/layout_*.png |

The sweeps run through curves/orobal.toml and records/orobal.toml, which include
signoff/orobal.toml and are kept outside signoff/ so that CI does not run them.

`.ci/run` installs what the project uses and calls `make check`. It passes with an empty HOME.

`signoff` is a tool this project needs. It is installed on the design machines and is not part
of the repository. It runs the benches at every corner of the specification, with the mismatch
seeds where a row asks for them, and holds each figure to its limit. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its figure and reason.

## Blocks

| Block | File | Ports |
|---|---|---|
| `orobal` | blocks/orobal.spice | rfin lop lon ifp ifn hg en iref vdd vss |
| `lna` | blocks/lna.spice | in fb outp outn vb_cg vb_fb vb_cs hg_en vdd vss |
| `balun` | blocks/balun.spice | in fb out vb_bal vdd vss |
| `mixer` | blocks/mixer.spice | rfp_hg rfn_hg rfp_lg rfn_lg lop lon ifp ifn vb_mhg vb_mlg vb_lo vdd vss |
| `bias` | blocks/bias.spice | iref hg_en hg_enb lg_en lg_enb vb_cg vb_fb vb_cs vb_bal vb_mhg vb_mlg vb_lo vdd vss |
| `ctrl` | blocks/ctrl.spice (kit cells), blocks/ctrl.sv (RTL) | hg en hg_en hg_enb lg_en lg_enb vdd vss |

| hg | en | Mode |
|---|---|---|
| 1 | 1 | HG: LNA and HG pair on, balun off |
| 0 | 1 | LG: balun and LG pair on, LNA off |
| x | 0 | power-down: mirror lines off, vb_lo parked near mid-supply |

The input node is DC-coupled to the CG source and the balun's NMOS gate, so the board feeds rfin
through a DC block. It sits near 0.3 V in HG and near 0.62 V in LG.

Device sizes come from gm/ID tables that `sizing/gmid.py` sweeps from the kit's models at build
time (build/gmid/, not committed). One script a block in sizing/ turns the budgets into sizes and
prints them (`make sizing`). Junction areas are left to the kit's MOS subcircuit, which computes
them for schematics (the CS device of the LNA, 156 um in 26 fingers, gets as = 31.4 pm² and
ad = 29.6 pm²). Estimated wire loads sit on the nets between blocks in the top level.

## Benches

Every bench is a plain ngspice deck in benches/ that instantiates `orobal` (or, for
`stability`, the blocks with one feedback port split) and prints `name = value`. Python in meas/
reads the raw files where a figure needs numpy.

| Bench | Analysis | Figures | CPU time at tt |
|---|---|---|---|
| `conversion` | transient 70 ns, 2.42 GHz at -40 dBm, LO 2.4 GHz | gain_hg_db, power_mw, gain_lg_db, if_cm_hg_v, if_cm_lg_v | 228 s |
| `s11` | AC 0.4 to 2.4 GHz, both modes | s11_hg_db, s11_lg_db | 5.7 s |
| `lna_noise` | .noise at 2.4 GHz, HG, silent source with its 290 K noise added | nf_db | 4.7 s |
| `balun` | AC at 2.4 GHz, HG | gain_imbalance_db, phase_error_deg | 35 s |
| `psrr` | AC 1 to 20 MHz, LO held at the switch gates, both states and modes | rejection_db | 254 s |
| `stability` | AC 10 MHz to 50 GHz, Tian's double injection, source at 50 ohm, open and shorted | pm_lna_deg, pm_balun_deg, the same with _open and _short, and each loop's peak loop gain, crossings and gain margin | 17 s |
| `startup` | transient 4 us, LG, LO held, against a run at full VDD | settle_ns | 11 s |
| `powerdown` | transients with the LO running in HG, LG and power-down (8.5 ns each), then en turn-on in HG and LG with the LO held (6 us each) | idd_pd_ua, vmax_hg_v, vmax_lg_v, vmax_pd_v, junction_forward_mv, turnon_hg_ns, turnon_lg_ns, and rail_excess_mv printed | 69 s |
| `model` | command: LO-held AC, noise and level runs, fit, model runs, two transistor conversion runs | iip3_hg_dbm, p1db_lg_dbm, gain_error_db, compression_error_db, and the fit's figures | 362 s in one process (3 min wall with its four transistor decks side by side) |
| `logic` | command: Icarus testbench and reset test, kit-cell decoder at tt, no corner | failures, reset_unknowns, checks, cell_mismatches | 4.5 s |
| `flow` | command: stock OpenROAD flow to a routed layout, OpenSTA at the slow and fast corners, no corner | route_violations, slack_slow_ns, slack_fast_ns | 58 s |

CPU times are benchmarks, not gates. Each is the user time of one `signoff sim` run at tt on the
design machine with the three drawn blocks extracted, while two other simulations shared it
(psrr and balun include their 30 mismatch seeds). The extracted netlists make the transient
benches three to four times slower than the schematic.

## Packages

Python 3.11 with numpy, scipy, pytest, gdstk, matplotlib and pillow (requirements.txt). scipy
fits the model, and matplotlib with pillow draws the datasheet's curves. pygmid is not used. The
swept tables are numpy archives, and a short numpy interpolation in sizing/gmid.py looks them
up. KLayout draws the kit's PCells and the PNGs, and signoff runs KLayout DRC, Magic and netgen
itself. OpenVAF compiles the model, Icarus Verilog runs the decoder's testbench, and the
OpenROAD flow scripts in FLOW_HOME take the decoder to a layout.

## Documents

- doc/datasheet.rst: the IP's datasheet, with its electrical characteristics generated into
  doc/characteristics.rst by `python3 -m meas.datasheet` from a sign-off run folder.
- doc/design_review.rst: the findings of the design review, with the run or test that covers each.
- doc/design_notes.rst: design failures met so far with cause and fix, the attempts on the
  margins, the model's fit and limits, the layout and extraction notes, and the
  schematic-against-extracted table.
- doc/crossings.rst: every bench at the three crossing corners, from `make crossings`.
- doc/curves/ and doc/records/: the recorded results of the runs outside CI.

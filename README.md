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

Every transistor row of the specification is met at every corner with the LNA, the inverter
balun and the bias block drawn and extracted. The mixer and the mode decoder are simulated as
schematics, and the top level keeps its estimated wire loads on the routes between blocks. The model and logic rows are not built yet and stand in
signoff/pending, so the sign-off verdict of the models configuration is SIGNOFF OPEN. The three
drawn blocks each pass their own configuration (SIGNOFF PASS).

The table below holds the worst figure of each row at each corner from the `signoff run
signoff/orobal.toml` of `.ci/run` on a clean clone of commit 54b5598 on 2026-12-21, made into
Markdown by `python3 -m meas.table VALUES --source extracted`. That CI run took 7 min 26 s on 8
cores (the spec check of the models configuration 363 s, the three drawn blocks about 25 s each). In every run the LNA, balun and bias are their extracted layouts
(each run folder's cells.spice holds them, and the log names only ctrl and the mixer as simulated
from SPICE), although signoff's values.csv labels the rows "schematic". The mismatch rows are the
worst of 30 fixed seeds at tt. The project's own rows follow the locked ones.

| Row | Limit | tt | ss_cold | ss_hot_lowr | ss_hot_highr | ff_cold | Worst | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≥ 16 dB | 18.78 |  |  |  |  | 18.78 (tt) | extracted core |
| conversion_gain_hg | ≥ 16 dB | 18.78 | 18.54 | 16.51 | 17.86 | 19.96 | 16.51 (ss_hot_lowr) | extracted core |
| power_hg | ≤ 19 mW | 11.7 |  |  |  |  | 11.7 (tt) | extracted core |
| s11_hg | ≤ -8 dB | -13.24 | -13.36 | -13.03 | -12.17 | -12.75 | -12.17 (ss_hot_highr) | extracted core |
| s11_lg | ≤ -8 dB | -16.29 | -17.23 | -17.45 | -18.61 | -14.61 | -14.61 (ff_cold) | extracted core |
| s11_hg_stretch | ≤ -12 dB (stretch) | -13.24 |  |  |  |  | -13.24 (tt) | extracted core |
| nf_lna | ≤ 5 dB | 3.835 | 3.131 | 4.724 | 4.418 | 3.027 | 4.724 (ss_hot_lowr) | extracted core |
| balun_gain | ≤ 1 dB | 0.06143 | 0.2575 | 0.3284 | 0.7696 | 0.2467 | 0.7696 (ss_hot_highr) | extracted core |
| balun_phase | ≤ 6 deg | 2.868 | 0.379 | 1.708 | 0.3275 | 3.998 | 3.998 (ff_cold) | extracted core |
| psrr | ≥ 35 dB | 48.28 | 43.18 | 49.95 | 42.22 | 46.74 | 42.22 (ss_hot_highr) | extracted core |
| psrr_mismatch | ≥ 35 dB | 36.44 |  |  |  |  | 36.44 (tt) | extracted core, worst of 30 seeds |
| stability_lna | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| stability_balun | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| startup_balun | ≤ 2000 ns | 1341 | 1604 | 1520 | 1243 | 1242 | 1604 (ss_cold) | extracted core |
| iip3_hg | ≥ -14 dBm |  |  |  |  |  | not built | pending |
| model_agreement | ≤ 1 dB |  |  |  |  |  | not built | pending |
| p1db_lg | ≥ -8 dBm (stretch) |  |  |  |  |  | not built | pending |
| logic_bench | ≤ 0 |  |  |  |  |  | not built | pending |
| logic_reset | ≤ 0 |  |  |  |  |  | not built | pending |
| flow_routed | ≤ 0 |  |  |  |  |  | not built | pending |
| flow_slack_slow | ≥ 0 ns |  |  |  |  |  | not built | pending |
| flow_slack_fast | ≥ 0 ns |  |  |  |  |  | not built | pending |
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

Budgets of the architecture that the design still misses, with no row of the specification
failing, each after three recorded attempts (doc/design_notes.rst):

- HG conversion gain at ss_hot_lowr is 17.14 dB on the schematic and 16.51 dB extracted, against
  a budget of 17.5 dB. The mixer loses 1.4 dB there against tt because the HG pair's gm falls at
  85 C at fixed current and I/gm, and its load drop is already at its limit at ss_hot_highr.
- The LNA noise figure at ss_hot_lowr is 4.61 dB on the schematic and 4.72 dB extracted, against
  4.5 dB.
- Supply rejection under mismatch in LG: the worst of the row's 30 seeds gives 36.4 dB on the
  extracted core against a budget of 38 dB. Over 300 seeds the worst LG seed gives 33.0 dB and
  6 of 300 fall under the row's 35 dB, so the row holds on its own seeds with little margin.
- The switch gates of the mixer reach 1.41 V at ff_cold with the LO running, within the 1.65 V
  gate rating of the kit's process specification but above the 1.32 V supply (stretch rows
  device_voltage_hg_supply and device_voltage_lg_supply).

The crossing runs (`make crossings`, outside CI, extracted core) are recorded in
doc/crossings.rst. At ff, 1.08 V, 85 C with wcs passives the CG device leaves saturation, and
balun_gain (2.56 dB), balun_phase (7.1 degrees) and psrr (33.6 dB) miss there. That case is not
mended and stands in signoff/pending. The `startup` log notes that the operating point of its ramped run, taken at VDD = 0, converged only
through ngspice's transient fallback. That point is the powered-down start of the ramp, and the
full-supply run it is judged against has a converged operating point at every corner.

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

## Use

Set up, then run the main bench at the typical corner (it prints `gain_hg_db`, `power_mw` and
`gain_lg_db`):

```
pip install -r requirements.txt && make gmid
make conversion
```

Run the tests (pytest on the measurements, then the layouts and `signoff run` on every
configuration in signoff/):

```
make check
```

Run every bench once at the three crossing corners outside the specification's corner set and
write doc/crossings.rst:

```
make crossings
```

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
| `ctrl` | blocks/ctrl.spice | hg en hg_en hg_enb lg_en lg_enb vdd vss |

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
| `conversion` | transient 70 ns, 2.42 GHz at -40 dBm, LO 2.4 GHz | gain_hg_db, power_mw, gain_lg_db | 228 s |
| `s11` | AC 0.4 to 2.4 GHz, both modes | s11_hg_db, s11_lg_db | 5.7 s |
| `lna_noise` | .noise at 2.4 GHz, HG, source at 290 K | nf_db | 4.7 s |
| `balun` | AC at 2.4 GHz, HG | gain_imbalance_db, phase_error_deg | 35 s |
| `psrr` | AC 1 to 20 MHz, LO held at the switch gates, both states and modes | rejection_db | 254 s |
| `stability` | AC 10 MHz to 50 GHz, Tian's double injection, source at 50 ohm, open and shorted | pm_lna_deg, pm_balun_deg, the same with _open and _short, and each loop's peak loop gain, crossings and gain margin | 17 s |
| `startup` | transient 4 us, LG, LO held, against a run at full VDD | settle_ns | 11 s |
| `powerdown` | transients with the LO running in HG, LG and power-down (8.5 ns each), then en turn-on in HG and LG with the LO held (6 us each) | idd_pd_ua, vmax_hg_v, vmax_lg_v, vmax_pd_v, junction_forward_mv, turnon_hg_ns, turnon_lg_ns, and rail_excess_mv printed | 69 s |

CPU times are benchmarks, not gates. Each is the user time of one `signoff sim` run at tt on the
design machine with the three drawn blocks extracted, while two other simulations shared it
(psrr and balun include their 30 mismatch seeds). The extracted netlists make the transient
benches three to four times slower than the schematic.

## Packages

Python 3.11 with numpy, pytest and gdstk (requirements.txt). No measurement so far needs scipy,
so it is not installed. pygmid is not used. The swept tables are numpy archives, and a short
numpy interpolation in sizing/gmid.py looks them up. KLayout draws the kit's PCells and the
PNGs, and signoff runs KLayout DRC, Magic and netgen itself.

## Documents

- doc/design_review.rst: the findings of the design review, with the run or test that covers each.
- doc/design_notes.rst: design failures met so far with cause and fix, the attempts on the
  margins, the layout and extraction notes, and the schematic-against-extracted table.
- doc/crossings.rst: every bench at the three crossing corners, from `make crossings`.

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
 hg, en ------> ctrl --> hg_en hg_enb lg_en lg_enb --> bias, lna, balun
```

## Results

The last `.ci/run` on a clean clone (commit 7986985, 2026-12-23, 54 min 40 s and 255 CPU
minutes on 8 cores with nothing else running, empty HOME) ended each configuration with these
verdicts. A run on e8d1e71, which differs from it in documents alone, gave the same figures in
1 h 10 min 35 s and 299 CPU minutes with `make crossings` beside it.

```
SIGNOFF PASS balun: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS bias: 5 passed; not applicable: lef, rebuilt, goals, faults
SIGNOFF PASS lna: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF OPEN orobal (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt
```

The front-end is not signed off. All that failed in orobal is the project row
psrr_mismatch_hot, which signoff/pending holds: over the row's 30 seeds at ss_hot_highr the
worst gives 33.97 dB against 35 dB (HG, seed 13, lop high), and 3 of 30 fall under 35 dB. Over
120 seeds there 11 fall under 35 dB (3 in HG, 8 in LG), against 5 of 120 before the balun's
foot switch, which reordered the draws. The attempts are recorded in doc/design_notes.rst
(Release margins, Front-end repairs, and Fast and hot at the highest supply), with the analysis
of the path. Every other row, project rows and the five fast-hot rows included, is met at every
corner on the extracted core, except two stretch rows on the switch gates' voltage (below). All
four planted faults are caught, and the four budgets in `[[goal]]` are met (HG gain 17.63 dB
against 17.5 dB, power 14.20 mW against 15 mW, noise figure 4.36 dB against 4.5 dB, and
rejection under mismatch at tt 39.82 dB against 38 dB). In that run the spec check of orobal
took 1605 s and its three faults 1527 s. The conversion bench alone took 667 CPU seconds at tt
on this circuit, and 591 s on the circuit of ef2feca on the same machine on the same day (with
two short runs beside it), so most of the rise over the 910 s and 902 s recorded for ef2feca
is the machine, not the circuit.

`signoff run --release` was last run on the circuit of commit 0af2bad, where it failed orobal
on its one open item. It was not run on this circuit or on that of ef2feca, which still have
psrr_mismatch_hot open, so the IP is not released.

The table holds the worst figure of each row at each corner from that CI run's `signoff run
signoff/orobal.toml`, made into Markdown by `python3 -m meas.table VALUES --source "extracted
core"`. In every run the LNA, balun and bias are their extracted layouts (each run folder's
cells.spice holds them, and the log names only ctrl and the mixer as simulated from SPICE),
although signoff's values.csv labels the rows "schematic". The mismatch rows are the worst of
30 fixed seeds, at tt except psrr_mismatch_hot. The five fast-hot rows sit in the ff_cold
column but run at 85 C, at 1.08 V or, for the two named _highv, at 1.32 V. The model rows come
from the Verilog-A model fitted at each corner to block simulations of the extracted core, and
the logic rows from the decoder's RTL, its kit cells and its routed layout. The project's own
rows follow the locked ones. nf_frontend is an estimate from .noise with the LO held, since
ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_cold | ss_hot_lowr | ss_hot_highr | ff_cold | Worst | From |
|---|---|---|---|---|---|---|---|---|
| function_tt | ≥ 16 dB | 20 |  |  |  |  | 20 (tt) | extracted core |
| conversion_gain_hg | ≥ 16 dB | 20 | 19.95 | 17.63 | 19.74 | 21.42 | 17.63 (ss_hot_lowr) | extracted core |
| power_hg | ≤ 19 mW | 14.2 |  |  |  |  | 14.2 (tt) | extracted core |
| s11_hg | ≤ -8 dB | -12.67 | -13.51 | -12.63 | -12.47 | -12.18 | -12.18 (ff_cold) | extracted core |
| s11_lg | ≤ -8 dB | -16.38 | -17.29 | -17.24 | -18.26 | -14.83 | -14.83 (ff_cold) | extracted core |
| s11_hg_stretch | ≤ -12 dB (stretch) | -12.67 |  |  |  |  | -12.67 (tt) | extracted core |
| nf_lna | ≤ 5 dB | 3.471 | 2.93 | 4.359 | 4.245 | 2.659 | 4.359 (ss_hot_lowr) | extracted core |
| balun_gain | ≤ 1 dB | 0.09463 | 0.5461 | 0.2488 | 0.2293 | 0.1727 | 0.5461 (ss_cold) | extracted core |
| balun_phase | ≤ 6 deg | 1.229 | 1.356 | 0.5678 | 0.9858 | 2.987 | 2.987 (ff_cold) | extracted core |
| psrr | ≥ 35 dB | 45.42 | 43.11 | 49.66 | 43.03 | 42.5 | 42.5 (ff_cold) | extracted core |
| psrr_mismatch | ≥ 35 dB | 39.82 |  |  |  |  | 39.82 (tt) | extracted core, worst of 30 seeds |
| stability_lna | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| stability_balun | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| startup_balun | ≤ 2000 ns | 1174 | 1565 | 1355 | 1356 | 1239 | 1565 (ss_cold) | extracted core |
| iip3_hg | ≥ -14 dBm | -5.598 | -6.509 | -4.841 | -7.396 | -5.649 | -7.396 (ss_hot_highr) | model fitted to the extracted core |
| model_agreement | ≤ 1 dB | 0.01568 | 0.03663 | 0.01755 | 0.04016 | 0.01004 | 0.04016 (ss_hot_highr) | model fitted to the extracted core |
| p1db_lg | ≥ -8 dBm (stretch) | -1.611 | -3.644 | -2.232 | -3.636 | 0.1647 | -3.644 (ss_cold) | model fitted to the extracted core |
| logic_bench | ≤ 0 | 0 |  |  |  |  | 0 (tt) | RTL in Icarus, kit cells in ngspice |
| logic_reset | ≤ 0 | 0 |  |  |  |  | 0 (tt) | RTL in Icarus, kit cells in ngspice |
| flow_routed | ≤ 0 | 0 |  |  |  |  | 0 (tt) | routed decoder in OpenSTA |
| flow_slack_slow | ≥ 0 ns | 4.688 |  |  |  |  | 4.688 (tt) | routed decoder in OpenSTA |
| flow_slack_fast | ≥ 0 ns | 4.283 |  |  |  |  | 4.283 (tt) | routed decoder in OpenSTA |
| conversion_gain_lg | ≥ 0 dB (stretch) | 8.218 | 8.944 | 5.506 | 8.191 | 10 | 5.506 (ss_hot_lowr) | extracted core |
| if_cm_hg | ≥ 0.5 V | 0.7739 | 0.6834 | 0.7053 | 0.6146 | 0.8521 | 0.6146 (ss_hot_highr) | extracted core |
| if_cm_lg | ≥ 0.5 V | 0.7575 | 0.6721 | 0.6933 | 0.5996 | 0.8316 | 0.5996 (ss_hot_highr) | extracted core |
| nf_frontend | ≤ 7.5 dB | 5.456 | 4.523 | 7.046 | 6.718 | 4.074 | 7.046 (ss_hot_lowr) | extracted core |
| if_offset | ≤ 3 mV | 1.756 |  |  |  |  | 1.756 (tt) | extracted core, worst of 30 seeds |
| stability_lna_open | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| stability_balun_open | ≥ 45 deg | 89.05 | 88.53 | 93.38 | 91.18 | 85.36 | 85.36 (ff_cold) | extracted core |
| stability_lna_short | ≥ 45 deg | 180 | 180 | 180 | 180 | 180 | 180 (tt) | extracted core |
| stability_balun_short | ≥ 45 deg | 84.43 | 84.02 | 89.16 | 86.92 | 80.72 | 80.72 (ff_cold) | extracted core |
| balun_gain_mismatch | ≤ 1 dB | 0.1819 |  |  |  |  | 0.1819 (tt) | extracted core, worst of 30 seeds |
| balun_phase_mismatch | ≤ 6 deg | 1.972 |  |  |  |  | 1.972 (tt) | extracted core, worst of 30 seeds |
| balun_gain_fast_hot | ≤ 1 dB |  |  |  |  | 0.6165 | 0.6165 (ff_cold) | extracted core |
| balun_phase_fast_hot | ≤ 6 deg |  |  |  |  | 2.709 | 2.709 (ff_cold) | extracted core |
| balun_gain_fast_hot_highv | ≤ 1 dB |  |  |  |  | 0.7112 | 0.7112 (ff_cold) | extracted core |
| balun_phase_fast_hot_highv | ≤ 6 deg |  |  |  |  | 2.766 | 2.766 (ff_cold) | extracted core |
| psrr_fast_hot | ≥ 35 dB |  |  |  |  | 47.65 | 47.65 (ff_cold) | extracted core |
| psrr_mismatch_hot | ≥ 35 dB |  |  |  | 33.97 |  | 33.97 (ss_hot_highr) | extracted core, worst of 30 seeds |
| powerdown_current | ≤ 75 uA | 57.39 | 56 | 57.45 | 56.45 | 57.27 | 57.45 (ss_hot_lowr) | extracted core |
| device_voltage_hg | ≤ 1.65 V | 1.214 | 1.233 | 1.17 | 1.15 | 1.336 | 1.336 (ff_cold) | extracted core |
| device_voltage_lg | ≤ 1.65 V | 1.32 | 1.316 | 1.253 | 1.236 | 1.409 | 1.409 (ff_cold) | extracted core |
| device_voltage_pd | ≤ 1.65 V | 1.2 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 (ff_cold) | extracted core |
| device_voltage_hg_supply | ≤ 1.32 V (stretch) | 1.214 | 1.233 | 1.17 | 1.15 | 1.336 | 1.336 (ff_cold) | extracted core |
| device_voltage_lg_supply | ≤ 1.32 V (stretch) | 1.32 | 1.316 | 1.253 | 1.236 | 1.409 | 1.409 (ff_cold) | extracted core |
| junction_forward | ≤ 100 mV | 0.3281 | 0.3125 | 0.2986 | 0.2716 | 0.3939 | 0.3939 (ff_cold) | extracted core |
| turnon_hg | ≤ 3000 ns | 1500 | 2481 | 1789 | 2188 | 1215 | 2481 (ss_cold) | extracted core |
| current_margin_hg | ≥ 5 % | 40.4 | 8.181 | 25.71 | 6.854 | 55.2 | 6.854 (ss_hot_highr) | extracted core |
| current_margin_lg | ≥ 5 % | 30.05 | 17.69 | 9.999 | 5.749 | 55.08 | 5.749 (ss_hot_highr) | extracted core |
| turnon_lg | ≤ 1500 ns | 621.2 | 769.2 | 590.1 | 744.3 | 646 | 769.2 (ss_cold) | extracted core |
| model_compression | ≤ 1 dB | 2.964e-05 | 0.003241 | 0.001579 | 0.01757 | 0.006814 | 0.01757 (ss_hot_highr) | model fitted to the extracted core |

Project rows run outside CI, as make targets whose results are recorded on the extracted core.
The circuit column names the commit whose circuit each record was run on. Records on the
circuits of 0af2bad and ef2feca were not run again on this one.

| Row or record | Limit or budget | Figure | Target | Circuit | Record |
|---|---|---|---|---|---|
| psrr_lo_running, 5 MHz ripple with the LO running at tt, worst of HG and LG | ≥ 35 dB (stretch) | 91.95 dB (HG 104.03 dB) | `make psrr-lo` (28 CPU minutes, under a 60-minute time-out) | 0af2bad | doc/curves/psrr_lo_running.csv |
| HG IIP3 of the transistors at tt, two tones at -25 dBm | ≥ -10 dBm, and the model's -5.73 dBm within 1.5 dB | -5.82 dBm | `make two-tone CORNER=tt` (6 CPU minutes) | ef2feca | doc/records/two_tone_tt.txt |
| HG IIP3 of the transistors at ss_hot_highr | ≥ -10 dBm, and the model's -7.51 dBm within 1.5 dB | -7.57 dBm | `make two-tone CORNER=ss_hot_highr` | ef2feca | doc/records/two_tone_ss_hot_highr.txt |
| Supply rejection over 300 mismatch seeds at tt | none under 35 dB | worst 39.14 dB (LG, seed 44), none under 38 dB (3 on the circuit of ef2feca, 19 on that of 0af2bad) | `make psrr-seeds` | 859defe | doc/records/psrr_seeds.txt |
| LG start-up with the LO running at tt, 3 us, judged on means over each LO period | none, against startup_balun (1247 ns with the LO held) | 1243 ns (1344 ns before the release changes) | `make startup-lo` (about 3 CPU hours) | 0af2bad | doc/records/startup_lo.txt |

The model's IIP3 in the two-tone rows is the CI run's figure on the circuit of ef2feca. In the
CI run above the model gives -5.60 dBm at tt and -7.40 dBm at ss_hot_highr. The lower HG vb_lo
of the circuit of ef2feca cost 0.8 dB of IIP3 at ss_hot_highr (-6.76 dBm on the circuit of
0af2bad).

Budgets and margins (doc/design_notes.rst, Release margins, Front-end repairs, and Fast and hot
at the highest supply), from the CI run above:

- Supply rejection under mismatch at ss_hot_highr (project row psrr_mismatch_hot, 35 dB) is not
  met: 33.97 dB after the recorded attempts. At tt the row's 30 seeds give 39.82 dB against the
  38 dB budget.
- HG gain at ss_hot_lowr is 17.63 dB against the 17.5 dB budget, and the LNA noise figure there
  4.36 dB against 4.5 dB.
- The front-end noise estimate (project row nf_frontend, 7.5 dB) is 5.46 dB at tt and 7.05 dB at
  ss_hot_lowr. It counts the noise factor at the HG gates and the white IF noise with the LO
  held, and leaves out the LNA's noise at the LO harmonics and the quad's noise while it
  commutates, which the held run cannot see.
- The IF offset with the LO running, the mean of the two held LO states, is 1.76 mV at the worst
  of 30 seeds at tt (project row if_offset, 3 mV).
- HG draws 6.9% and LG 5.8% over the turn-on bench's settling floor at ss_hot_highr (project
  rows current_margin_hg and current_margin_lg, 5%).
- The LNA gain imbalance at ss_cold is 0.55 dB against 1 dB. At ff and 85 C with wcs resistors
  it is 0.62 dB at 1.08 V and 0.71 dB at 1.32 V.
- The switch gates of the mixer reach 1.34 V in HG and 1.41 V in LG at ff_cold with the LO
  running, within the 1.65 V gate rating of the kit's process specification but above the
  1.32 V supply (stretch rows device_voltage_hg_supply and device_voltage_lg_supply, missed).

The model reads the HG conversion gain within 0.041 dB of the transistors at -40 dBm and within
0.018 dB at -22 dBm at every corner (CI run above). Its HG gm and knee are still fitted to
whole-chain transistor conversion runs, so these two rows cannot fail (design review, RL1). Its
LG card is fitted with the LO held. doc/design_notes.rst (Model) gives the fit and
these limits.

The crossing runs (`make crossings`, outside CI, extracted core, 2026-12-23, on the circuit of
commit 859defe, 65 min and 155 CPU minutes beside the CI run above) are recorded in
doc/crossings.rst. The four crossings are ff, 1.08 V, 85 C with typical and with wcs passives,
ss, 1.32 V, -40 C with bcs passives, and ff, 1.32 V, 85 C with typical passives. Every row is met
at the four except three stretch rows: the switch gates' voltage, which reaches 1.344 V in HG
and 1.468 V in LG at ss_cold_highv_lowr and 1.333 V at ff_hot_highv, and the HG match at tt's
stretch limit of -12 dB, which reads -11.86, -11.77 and -11.95 dB at ff_hot_lowv,
ss_cold_highv_lowr and ff_hot_highv. At ff_hot_highv the LNA gain imbalance is 0.61 dB and the
phase error 1.11 degrees. The lowest IF common mode of any point run is 0.559 V in LG at
ff_hot_lowv_highr.
The `startup` log notes that the operating point of its ramped run, taken at VDD = 0,
converged only through ngspice's transient fallback. That point is the powered-down start of
the ramp, and the full-supply run it is judged against has a converged operating point at
every corner.

## Drawn blocks

layout/core.py draws the LNA, the balun and the bias block from the kit's PCells, which
layout/pcells.py makes one at a time in KLayout from the table in layout/devices.csv. The wires
are drawn by hand in the script. `make layout` builds build/gds/*.gds, which is never committed.

| Block | Area | Matching | Own configuration and row |
|---|---|---|---|
| `lna` | 22,848 um2 | RLCG, RLCS and the first coupling resistors as 21 rppd units in one row with a dummy at each end. CG, FB and CS in one row over their loads | signoff/lna.toml, lna_nf (noise figure at 2.4 GHz) |
| `balun` | 3,303 um2 | none needed | signoff/balun.toml, balun_s11_lg (LG S11) |
| `bias` | 196,090 um2 | PMOS mirror units in one row with the master in the middle and a dummy at each end. Reference pair and NMOS replicas each in a row with dummies | signoff/bias.toml, bias_startup_lg (LG start-up) |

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
levels.sp), at the gate swing that the corner's own LO coupling gives, and fits one model card a
mode (model/fit.py). It then fits the HG transconductance and its tanh knee to two transistor
conversion runs with the LO running, at -30 and -16 dBm (conversion.sp), because the LO-held
runs read the HG gain high (up to 0.18 dB in the CI run above, 0.36 to 0.84 dB on earlier
circuits). It runs the model (behaviour.sp: a level sweep for P1dB, two tones for IIP3, and
.noise) and compares it with two more running-LO transistor runs, at -40 and -22 dBm. It prints
iip3_hg_dbm, p1db_lg_dbm, gain_error_db and compression_error_db, with the fit's own figures
(held_lo_gain_excess_db and fit_running_miss_db among them), and writes the fitted cards and
the model's curves into its run folder. Its transistor decks run
side by side, one ngspice thread each.

The planted fault tests/faults/if_load_half_width.patch draws both IF loads at half width, so
each drops about twice the intended 0.5 V. The IF common mode falls under the headroom that the
HG pair and the switching quad need with the LO running, and row if_cm_hg fails. The fault is
caught on the conversion bench's IF levels: in the CI run of commit 0af2bad the HG IF common
mode fell to 0.39 V at tt and 0.27 V at ss_hot_highr, while HG gain still read 19.71 dB at tt.
The fault moves the model's figures (at tt, in a model bench run on a patched copy, iip3_hg from
-6.12 to -8.47 dBm and p1db_lg from -3.04 to -4.69 dBm), but the model, now fitted to the
running-LO transistor runs, follows the lost gain, so model_agreement (0.003 dB) does not fail.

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
| `balun` | blocks/balun.spice | in fb out vb_bal hg_enb vdd vss |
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
them for schematics (the CS device of the LNA is 168 um in 28 fingers). Estimated wire loads sit on the nets between blocks in the top level.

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
| `frontend_noise` | .noise with the LO held at the switch gates, HG: at 2.42 GHz to the HG gates, at 20 MHz to the IF with the gates shorted, and the two held states' IF levels | nf_fe_db, if_offset_mv, nf_gate_db, conversion_db, if_white_nv, if_flicker_nv, if_share | 5 s (each of its 30 seeds as much) |
| `psrr` | AC 1 to 20 MHz, LO held at the switch gates, both states and modes | rejection_db | 254 s |
| `stability` | AC 10 MHz to 50 GHz, Tian's double injection, source at 50 ohm, open and shorted | pm_lna_deg, pm_balun_deg, the same with _open and _short, and each loop's peak loop gain, crossings and gain margin | 17 s |
| `startup` | transient 4 us, LG, LO held, against a run at full VDD | settle_ns | 11 s |
| `powerdown` | transients with the LO running in HG, LG and power-down (8.5 ns each), then en turn-on in HG and LG with the LO held (6 us each) | idd_pd_ua, vmax_hg_v, vmax_lg_v, vmax_pd_v, junction_forward_mv, turnon_hg_ns, turnon_lg_ns, and rail_excess_mv printed | 69 s |
| `model` | command: LO-held AC, noise and level runs, fit, two running-LO transistor conversion runs for the HG fit, model runs, two running-LO transistor conversion runs for the comparison | iip3_hg_dbm, p1db_lg_dbm, gain_error_db, compression_error_db, and the fit's figures | 362 s in one process with the two comparison runs (the two fit runs came later and were not timed; they run side by side with the others) |
| `logic` | command: Icarus testbench and reset test, kit-cell decoder at tt, no corner | failures, reset_unknowns, checks, cell_mismatches | 4.5 s |
| `flow` | command: stock OpenROAD flow to a routed layout, OpenSTA at the slow and fast corners, no corner | route_violations, slack_slow_ns, slack_fast_ns | 58 s |

CPU times are benchmarks, not gates. Each is the user time of one `signoff sim` run at tt on
the design machine with the three drawn blocks extracted (psrr and balun include their 30
mismatch seeds). Most were measured before the release changes of 2026-12-22, while two other
simulations shared the machine, and not measured again since, except frontend_noise
(2026-12-23) and conversion. The conversion bench took 667 s at tt alone on an otherwise idle
machine on 2026-12-23 on the circuit of 859defe, and 591 s on the circuit of ef2feca that day
with two short runs beside it, where 263 s had been recorded for ef2feca before. The extracted
netlists make the transient benches three to four times slower than the schematic.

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

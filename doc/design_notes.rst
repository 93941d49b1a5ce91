Design notes
============

Each entry is a failure met while the circuit was brought up, with its cause and the fix now in
the circuit or bench. Figures are from ngspice on the schematic unless an entry names an
extracted layout, and each names the bench and corner that gave it.

Bias
----

* **Replicas that sit at another drain voltage.** Short devices lose current with VDS, so a
  diode replica at VDS = VGS mirrors badly into a device that runs 0.3 V lower. The balun PMOS
  lost 22% of its current at ss_cold at l = 0.13 um, and the mixer's HG pair carried 0.80 mA for
  a 1.0 mA ratio at ss_hot_highr. The balun pair moved to l = 0.18 um, and each mixer pair
  replica now sits under a long self-cascode, so it runs at the pair's drain voltage. The mirror
  ratio holds within 9% at tt and ss_hot_highr.
* **PMOS mirror headroom at 1.08 V.** A 4 um series switch dropped 0.14 V, and with vb_mhg at
  0.76 V the mirror PMOS was left with 0.18 V and gave 102 uA for 125 uA. The switches of the
  mixer lines are 16 um, and each line is 100 uA.
* **CG gate line above the mirror's reach.** A CG device at l = 0.13 um needed vb_cg near 1.1 V.
  The CG moved to l = 0.26 um, whose lower threshold puts vb_cg at 0.80 V at tt.
* **Narrow replica finger.** A one-finger FB replica of 1.14 um against FB fingers of 2.85 um
  gave the wrong current. The FB device is six fingers of exactly the replica width.
* **vb_lo that followed the IF level one to one.** It left the HG pair drain near 0.05 V at the
  LO crossing at ss_hot_highr and cost 0.5 dB of gain. vb_lo is now an rsil load over a switch
  replica diode and an rppd foot, which follows the rsil drop at about half slope.
* **vb_lo parked at 0.40 V.** In power-down the replica still loaded the park divider. Its foot
  is opened by two switches on hg_en and lg_en, and vb_lo parks at 0.60 V.
* **Mirror lines that follow the supply.** The NMOS copy that feeds the PMOS master had its drain
  on pmir, which moves with vdd, so every PMOS mirror current moved about 40% per volt of supply.
  That NMOS now sits under a self-cascode (widened by 18% for the cascode's drop, 51 uA at tt and
  50 uA at ss_cold), and the CG and FB lines reach the LNA through 50 kohm, so mirror ripple is
  filtered above 2 MHz.
* **LG pair in triode with the LO held.** With the LO pins held at DC both switches of a side
  conduct, and the LG pair drain sat at 0.17 V at ss_cold against a saturation voltage of
  0.25 V at gm/ID 5. The LG supply current fell to 3.1 mA, under 80% of the 4.4 mA budget, and
  start-up never counted as settled at the slow corners. The LG pair runs at gm/ID 7 in 12
  fingers (1.1 mA a side at tt), and the LG current is 3.6 to 4.3 mA over the corners. A pair at
  gm/ID 9 also met the current but cost 6 dB of LG supply rejection, because the LG pair's gain
  acts on the ripple difference between rfin and bout.

LNA
---

* **CS at six CG widths failed S11.** At the CG length the CS device added about 0.7 pF to the
  input, and S11 reached -7.9 dB at 2.4 GHz. The CS device is 156 um at l = 0.13 um and keeps
  n = 6 in current.
* **FB bias resistor across the CG drain.** The gate follows the drain at RF, so the first FB
  coupling (0.29 pF, 5.3 kohm) put 5.3 kohm across the CG load. It is now 106 fF with 15 kohm,
  with the same 100 MHz corner.
* **CS gate coupling lost 19% of the signal.** 2 pF against the CS gate and its Miller part
  passed 0.81. The coupling is 4 pF (0.90).
* **HG supply rejection that held only at tt.** The first cut read 51 dB at tt and 29 dB at
  ss_hot_highr. With clean bias lines the CS drain follows vdd about 0.1 V/V less than the CG
  drain, because the CS device's output conductance is a larger share of its 100 ohm load. At
  tt the vb_cg ripple happened to cancel that at 20 MHz, and at 1.08 V the same line carried
  three times as much. The lines are now filtered, a 84 fF MIM from vb_cg to vdd against 2.1 pF
  to vss sets the cancelling share (4%) as a capacitor ratio, the FB gate is coupled from outp
  after the first section, and outn carries a copy of that coupling branch. HG rejection is now
  48 to 55 dB over the corners.
* **Parameterised MIM in metres.** A size written ``w={width}u`` was read as metres and put a
  huge capacitor from vb_cg to vdd. Parameterised sizes are written ``w={width*1e-6}``.

Balun
-----

* **Gate coupling corner inside the band.** The PMOS gate coupling (1.35 pF, 7.4 kohm) had its
  corner at 16 MHz, so above it the gate followed rfin and the PMOS current source saw the whole
  supply ripple. bout carried 0.56 V/V at 20 MHz. A corner below 1 MHz would make the gate follow
  rfin over the whole band, so the corner now sits near 100 MHz, counted over the whole feed.
  vb_bal is fed at 300 uA so that the coupling current does not move it, and the feed resistor
  passes an NMOS switch that opens in HG, where the low feed resistance would load rfin through
  the coupling capacitor. LG rejection rose from 39.6 to 50.2 dB at tt.

Mixer
-----

* **LG supply rejection of 23.5 dB.** With one LG coupling section the balun output ripple
  passed at 0.1. Two sections near 150 MHz gave 39.6 dB at tt, at a cost of 0.65 dB of LG gain.

Benches
-------

* **A stability figure printed after a failed calculation.** The margins were set to 180 before
  the loop-gain vectors existed, and an error inside a control block does not stop a batch run.
  Each margin now starts from an expression of the loop-gain data, so a missing vector leaves it
  undefined and the run fails.
* **Phase wrap at the crossing.** Interpolating a signed phase that wraps at 180 degrees gave a
  margin of 180 for a loop with none. The margin interpolates the phase magnitude, checked on
  one-pole and two-pole loops against their analytic margins.
* **Mismatch seeds follow the device order.** Adding a kit device shifts every later mismatch
  draw, so a seed's figure before and after a change is not a paired comparison. Comparisons are
  made over the whole set of 30 seeds.
* **Noise run with nothing saved.** After a ``save`` list for the operating point, ``.noise``
  stopped with "no data saved". The bench saves the noise vectors before each noise run.
* **Source resistor at 317 K.** The ``lna_noise`` bench held its 50 ohm source at 290 K with
  the instance parameter ``temp=16.85``. ngspice 45 puts such a resistor at 317 K whatever the
  circuit temperature (a lone 50 ohm resistor in .noise gives a noise factor of 1.093 at -40,
  27 and 85 C, and 1.000 with ``dtemp`` set to the difference). Every noise figure read before
  the fix was high by 0.093 in noise factor, about 0.14 dB at 4.5 dB. The source resistor is
  now silent (``noisy=0``) and the bench adds the 290 K source noise to the input-referred
  density. The figures quoted under Margins before drawing below, and the crossing table, were
  taken before the fix; corrected, the noise figure at ss_hot_lowr is 4.47 dB on the schematic
  (quoted 4.61) and 4.59 dB extracted (quoted 4.72, now 4.586 in ``signoff sim`` at
  ss_hot_lowr on 2026-12-21).
* **Flow runs that removed each other.** ``make crossings`` on 2026-12-22 runs every bench at
  the three crossing corners, two at a time, and the ``flow`` bench failed at two of them: each
  run started by removing build/flow/ctrl, where the other was working. Under signoff the flow
  now works in its run folder ($SIGNOFF_DIR/flow/ctrl), and alone (``make flow``) in
  build/flow/ctrl. Three crossing runs side by side then gave the same routed decoder and
  slacks (4.688 and 4.283 ns).

Model
-----

The Verilog-A model (model/orobal.va, compiled by OpenVAF) describes one gain mode: a noiseless
input admittance, a white noise voltage at rfin, a transconductance that compresses as
``i_knee tanh(gm v / i_knee)``, a multiplier by ``tanh(lo_gain (v(lop) - v(lon)) / v_lo)``, and
an IF output of ``rout`` and ``cout`` about the common mode ``vcm``. model/bench.py fits one card
a mode at each corner from three runs of the transistors with the LO held at the switch gates.

* **small.sp** reads the input admittance and the rfin transfer at 2.42 GHz, the LO pin
  capacitance and the pin-to-gate coupling at 2.4 GHz, and the IF short-circuit current at eight
  gate splits from 0 to 0.966 V. The current is the IF voltage over the IF impedance of the same
  state, measured with a test current, so the bench's IF load is not part of the fit. The same
  run gives the IF impedance from 20 MHz to 2.44 GHz and the noise figure at the gm pair inputs.
* **levels.sp** drives five levels a mode (HG -40 to -15 dBm, LG -30 to -5 dBm) for 6 ns and
  reads the fundamentals of rfin and of the IF over the last seven RF periods.
* **behaviour.sp** runs the fitted model: a level sweep from -40 to +4 dBm (P1dB), two tones at
  2.42 and 2.425 GHz of -25 dBm each (IIP3 from the 15 and 30 MHz products), and .noise.
* **conversion.sp** is the transistor comparison, HG at -40 and -22 dBm.

The bench takes 6 CPU minutes a corner, about 3.5 of them in the two transistor conversion runs. Figures
from ``signoff sim signoff/orobal.toml model`` on 2026-12-21, extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 HG (dBm)
     - P1dB HG (dBm)
     - P1dB LG (dBm)
     - Gain error at -40 dBm (dB)
     - Gain error at -22 dBm (dB)
   * - tt
     - -2.67
     - -11.8
     - -3.78
     - 0.37
     - 0.44
   * - ss_cold
     - -4.34
     - -13.5
     - -5.33
     - 0.28
     - 0.28
   * - ss_hot_lowr
     - -2.47
     - -11.6
     - -3.84
     - 0.35
     - 0.39
   * - ss_hot_highr
     - -4.73
     - -13.9
     - -4.97
     - 0.86
     - 0.91
   * - ff_cold
     - -2.06
     - -11.2
     - -3.93
     - 0.28
     - 0.35

* **The LNA sets the compression.** The held-LO levels lose only 0.5 dB at -15 dBm at tt, and a
  copy of the mixer with HG pair devices a tenth as wide (same overdrive, a tenth of the current)
  moved the fitted knee at rfin from 0.114 to 0.117 V. The pseudo-differential pair cancels its
  own odd-order terms, so the compression comes from the CG and CS branches, whose signal
  currents approach their bias near -15 dBm. IIP3 is 8 to 12 dB better than the -10 dBm budget.
* **The model reads high where the IF headroom is small.** At four corners the model is 0.28 to
  0.37 dB above the transistors, and at ss_hot_highr, where the rsil drop is largest, 0.86 dB.
  The held-LO runs keep the IF nodes still, so they cannot see the quad leave saturation as the
  IF swings with the LO running. The same blindness makes the planted fault below work.
* **The model's intercept is optimistic.** At tt the transistors lose 0.17 dB from -40 to
  -22 dBm and the model 0.10 dB, and the project row model_compression holds the difference
  under 1 dB. A two-tone run of the transistors at tt (``make two-tone``, doc/records/) gives an
  IIP3 of -5.4 dBm against the model's -2.7 dBm, so the model reads 2.8 dB high there, still
  8.6 dB clear of the -14 dBm row. The IF headroom is not the cause: with the LO held and ifp
  forced from 0.75 V down to 0.5 V by a source, the RF current that the quad delivers into it
  falls by less than 1% (0.4 V costs 4%, 0.2 V 25%), and at -25 dBm a tone pair swings each IF
  node by about 0.16 V. The extra products come from something the LO-held runs do not hold
  still, most likely the HG pair's drain dropping at each LO crossing, and the model does not
  capture it.
* **LG agreement is not checked.** At tt the LG model gives 8.90 dB against 7.53 dB on the
  transistors (``conversion`` in the CI run), 1.4 dB high. No row compares LG gain, and p1db_lg
  is a stretch row, so that figure is an estimate.
* **Choosing the planted model fault.** Four slips in the mixer were run at tt. Switch gates
  coupled through 10 fF in place of 1 pF gave 9.2 dB on the transistors and 1.7 dB of model
  error, tenfold switches 16.3 dB and 2.8 dB, the HG pair gates biased from vb_lo 16.6 dB and
  0.64 dB, and IF loads of half width 18.7 dB and 2.3 dB. The last keeps the HG gain row at tt
  and fails model_agreement, so it is the planted fault (tests/faults/if_load_half_width.patch).
  IIP3 did not fall below -5.9 dBm for any of them, and tying the LNA's CS bias port to the FB
  line left every model figure within 0.2 dB.

The entries above describe the model as it was fitted until 2026-12-21, with the LO held. Since
the release work the HG card's gm and knee come from two transistor conversion runs with the LO
running, at -30 and -16 dBm, and the held gate swing from each corner's own LO coupling. Figures
from the ``.ci/run`` of commit 0af2bad on a clean clone (2026-12-22), extracted core; the last
column is the dB by which the held-LO card read the HG gain above the running LO:

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 HG (dBm)
     - P1dB HG (dBm)
     - P1dB LG (dBm)
     - Gain error at -40 dBm (dB)
     - Gain error at -22 dBm (dB)
     - Held-LO excess (dB)
   * - tt
     - -6.12
     - -15.4
     - -3.04
     - 0.014
     - 0.000
     - 0.46
   * - ss_cold
     - -6.45
     - -15.7
     - -4.70
     - 0.034
     - 0.009
     - 0.36
   * - ss_hot_lowr
     - -4.91
     - -14.0
     - -3.15
     - 0.016
     - 0.006
     - 0.36
   * - ss_hot_highr
     - -6.67
     - -15.9
     - -3.98
     - 0.023
     - 0.001
     - 0.84
   * - ff_cold
     - -6.56
     - -15.8
     - -3.29
     - 0.007
     - 0.009
     - 0.53

* **Intercept against the transistors.** The two-tone runs of the transistors (``make two-tone``,
  doc/records/) give -6.26 dBm at tt and -6.76 dBm at ss_hot_highr, against the model's -6.12
  and -6.67 dBm, so the model now lies within 0.14 dB of them. The held-LO card had read the
  HG gain 0.36 to 0.84 dB high, the most at ss_hot_highr where the IF headroom is smallest.
* **The planted fault moved.** With the fit on the running LO, the model follows the gain that
  the half-width IF loads cost, so model_agreement no longer catches them, and the fault is
  aimed at the project row if_cm_hg. In the CI run of commit 0af2bad it brought the HG IF
  common mode to 0.27 V at ss_hot_highr and 0.39 V at tt, while HG gain still read 19.71 dB
  at tt. A run of the model bench at tt on a patched copy (``signoff sim``, 2026-12-22) shows
  that the fault still moves the model's figures: iip3_hg from -6.12 to -8.47 dBm, p1db_lg
  from -3.04 to -4.69 dBm and the model's HG gain from 20.18 to 19.68 dB, with model_agreement
  at 0.003 dB. So it moves a figure of the model, but no model row fails on it, and the row
  that catches it is if_cm_hg.
* **LG is still fitted with the LO held.** Its model gain at -40 dBm reads 8.87 dB at tt
  against 8.38 dB on the transistors (0.50 dB high) and 9.02 against 8.12 dB at ss_hot_highr
  (0.90 dB high). No row compares LG gain, and p1db_lg is a stretch row.

Margins before drawing
----------------------

The first cut met every row but left little for the drawn core: 16.48 dB of HG conversion gain
at ss_hot_lowr against a budget of 17.5 dB, an LNA noise figure of 4.63 dB there against 4.5 dB,
and 35.84 dB at the worst of 30 rejection seeds against 38 dB. We made the attempts below, each
judged with ``signoff sim`` on the schematic. Gains to the HG pair gates come from a copy of the
``balun`` bench that also prints the differential gate voltage (gate gain, 2.42 GHz, referred to
half the EMF).

* **Attempt 1, lighter coupling.** Both coupling sections at twice the resistance and half the
  capacitance keep their corners and load the CG drain less (540 ohm in parallel with 4.3 and
  6 kohm in place of 2.2 and 3 kohm). The smaller capacitors divide against the mixer gate and
  the wire, so the gate gain fell from 14.49 to 13.90 dB at tt, and the noise figure improved
  by 0.03 dB only. The first section alone gave 14.22 dB. Rejected.
* **Attempt 2, larger LNA load units.** Every unit of the LNA's rppd array went from 6 um to
  6.6 um (594 ohm), which uses the CG drain's headroom at ss_hot_highr (0.23 V across the CG
  device against a saturation voltage of 0.20 V). The gate gain rose by 0.3 dB at tt and
  ss_hot_lowr, and the noise figure at ss_hot_lowr fell from 4.68 to 4.61 dB. Kept.
* **Attempt 3, more CS current.** Ten PMOS units on the CS line (6.1 mA) with RLCS as six
  units brought the noise figure at ss_hot_lowr to 4.57 dB, but the CS output fell behind the
  CG output at the cold corners (0.81 dB of imbalance at ss_cold) and the CS node capacitor
  could not hold both the gain and the phase balance. Rejected.
* **The mixer's part.** At ss_hot_lowr the mixer gives 1.4 dB less than at tt and the LNA 0.9 dB
  less. The HG pair runs in triode at the LO crossing there (VDS 0.17 V against 0.25 V), but
  raising vb_lo by 40 mV and by 90 mV gave 16.34 and 16.47 dB against 16.36 dB, so the loss is
  the pair's gm at 85 C, not its headroom. The pair's I/gm stays at 0.14 V for the linearity
  budget, and the rsil drop is already 0.57 V at ss_hot_highr, so the mixer has no gain to give
  at fixed current.
* **Result.** After the mixer loads went to 420 ohm (see Extraction below), HG conversion gain
  on the schematic is 17.14 dB at ss_hot_lowr and the noise figure 4.61 dB there (``signoff
  run --only spec`` on the schematic, 2026-12-21). Both budgets were missed after three
  attempts. The noise figure read 0.14 dB high then (see Benches above), so on the schematic it
  is 4.47 dB and meets its budget, while the extracted core's 4.59 dB still misses it. The gain
  budget stands in the README with its figure. No row of the specification fails.

Supply rejection under mismatch
-------------------------------

Adding devices reorders the mismatch draws, so each comparison below uses 300 samples at tt
(``signoff sim signoff/orobal.toml psrr --corner tt --samples 300``), with the worst of HG and
LG in each sample.

* **Mirror lines that carry supply ripple.** vb_mlg and vb_mhg carried 3% of the supply ripple
  at 1 MHz and 4% at 20 MHz, which the tail-less pairs turn into a differential output through
  their gm mismatch. Each pair line is now fed from its replica through 50 kohm into 1.9 pF, as
  the CG and FB lines are. The worst of 30 LG seeds went from 33.5 to 37.7 dB.
* **Balun ripple through the LG coupling.** bout carries about 0.18 V/V of ripple at 20 MHz,
  and rfin and bout do not cancel at the LG pair. Both LG sections now have their corners near
  200 MHz, the first by a smaller capacitor (375 fF) rather than a smaller resistor, because a
  1.5 kohm first resistor loads rfin in HG and cost 0.08 dB of noise figure. Over 300 samples
  the 1st percentile of LG rejection rose from 35.0 to 37.1 dB.
* **Output conductance of the LG pair.** With the switch in triode at the held LO level, the
  pair's drain follows the IF common mode at about 0.8 V/V, so a 5% width error between the two
  halves gives -34 dB by itself (a sensitivity run at tt without mismatch). The pair went from
  0.13 um to 0.18 um, in 14 fingers so that the LG supply current with the LO held still clears
  80% of its budget at ss_cold (4.05 mA). At 12 fingers it fell to 3.27 mA and start-up never
  counted as settled.
* **Lower vb_lo, rejected.** Lowering vb_lo by 44 mV to bring the on switch toward saturation
  made LG rejection worse (5 of 300 samples under 35 dB).
* **Result on the schematic.** With 390 ohm mixer loads, the worst LG sample over 300 is
  35.0 dB (1st percentile 35.9 dB) and the worst HG sample 38.0 dB.
* **Result on the extracted core.** The 420 ohm loads (see Extraction) raise the mixer's gain to
  the ripple with its gain to the signal, and the extracted blocks draw their mismatch in
  another order. Over 300 samples at tt (``signoff sim signoff/orobal.toml psrr --corner tt
  --samples 300``, 2026-12-21) the worst LG sample is 33.0 dB, 6 of 300 are under 35 dB and 42
  under 38 dB, and the worst HG sample is 35.6 dB. The row's own 30 seeds give 36.4 dB. The LG
  budget of 38 dB is missed after three attempts, and the row holds on its 30 seeds with a tail
  of about 2% per seed under 35 dB, so a change that reorders the devices can make it fail.
  A 5% width error between the halves of the LG pair alone gives -34 dB at tt, which points at
  the pair's current match as the next thing to improve.

Balun error under mismatch
--------------------------

* **Small vb_cs replica.** Over 30 seeds the CS current spread with a sigma of 4.6% through a
  single 1.67 um replica at 1:93, against 2.7% on the CG branch. The replica is now two whole
  CS fingers (12 um, 1:13) fed by nine PMOS units, and the CS current's sigma is 3.1% at
  5.7 mA (``lna_noise`` operating point, 30 seeds). Most of the rest is the shared reference
  chain. A 16 um2 reference diode and copy (l = 2 um) took it to 3.2% with eight units, but
  lowered every mirror current at ss_cold until LG start-up failed, so they stay at 1 um.
  The worst gain imbalance over the 30 seeds went from 0.52 to 0.36 dB.

Layout
------

The LNA, the balun and the bias block are drawn by layout/core.py from the kit's PCells, which
layout/pcells.py draws one at a time from the table in layout/devices.csv. Each block passes
KLayout DRC with the kit's deck and netgen LVS under ``signoff run signoff/BLOCK.toml``.

* **Unjoined fingers.** The MOS PCell draws separate gate fingers with no gate contact. The
  script adds a GatPoly bar with one contact per finger, 0.13 um above Activ. The first version
  let the outer contacts stand out of the bar and failed Cnt.d and Cnt.g, so the bar now runs
  0.1 um past the outer fingers.
* **Narrow strips.** The PCell's source and drain strips are 0.16 um of Metal1, which cannot
  enclose a Via1. They are widened to 0.25 um under each via.
* **Doubled shapes.** The pmos PCell writes its first finger's poly and Metal1 twice, so shapes
  read back from a device are deduplicated.
* **A silent PCell script.** ``klayout -zz -r`` exits 0 when the script raises SystemExit, so
  pcells.py raises RuntimeError. It also refuses a finger under 0.3 um or off the 10 nm grid,
  an even bend count with a wide spacing, several resistor segments and an ntap1 under 1 um,
  because the PCells draw broken devices for those and KLayout goes on.
* **Minimum via area.** Metal2 to Metal5 need 0.144 um2, so a single-cut pad is 0.39 um
  square, and a six-column stack is split above Metal2 where its width broke M4.b.
* **Latch-up taps.** LU.a and LU.b want every diffusion within 20 um of a tap. The bias rows
  have an ntap between every pair of PMOS units and a ptap every two or three NMOS devices,
  and the LNA's bleed switch got its own ptap.
* **Short fingers.** Fingers under 2.2 um leave no room for two 0.7 um Metal2 bars, so those
  devices are wired strip by strip.
* **Bias wires that coupled the supply.** The first bias layout ran its Metal4 tracks at 1 um
  pitch beside nets that follow vdd (pmir, vb_bal, the enable lines, vb_lo), and put 26 to 40 fF
  on nmir, vb_cg and the CG replica. HG supply rejection at tt fell from 49.2 to 43.3 dB. The
  tracks are now at 2 um pitch, quiet and noisy nets are split by a vss shield track in every
  channel, and the largest coupling from a quiet to a noisy net is about 2 fF.
* **A missing segment.** A Metal2 segment to the top of Rp was left out, and LVS named the port
  and the open resistor end. The planted layout fault repeats this kind of slip on one RLCS
  unit.

Extraction
----------

* **CG and CS drains.** Extraction adds about 15 fF of effective capacitance at the CG drain, most
  of it the CG PCell's own alternating source and drain strips, and 33 fF at the CS drain, whose
  wire crosses the load array. At tt the HG conversion gain fell by 0.58 dB and the LNA phase
  error rose from 0.13 to 2.84 degrees (``signoff sim`` of the whole front-end with and without
  the drawn LNA). The CS node capacitor cannot take the loss back, because a smaller one moves
  the phase error the wrong way (5.1 degrees at tt for 250 fF in a run with the extracted
  capacitances added to the schematic).
* **Conversion gain at ss_hot_lowr.** With the three blocks extracted, HG conversion gain at
  ss_hot_lowr was 16.08 dB against 16 dB. The mixer loads went from 390 to 420 ohm, the value
  of the architecture, which keeps the rsil drop at 0.57 V at ss_hot_highr. The figure rose to
  16.38 dB there at 410 ohm and 16.63 dB at 430 ohm, while ss_hot_highr stayed at 17.85 dB, so
  the pair's headroom there still holds. Larger HG coupling capacitors (1 pF with 1.5 kohm) and
  a larger or smaller LO coupling capacitor were tried and gave nothing.

Schematic against extracted
---------------------------

The table gives the worst figure of every row over the corners (and over the 30 seeds for the
mismatch rows) with the LNA, balun and bias block as schematics and as extracted layouts, with the
mixer and the decoder as schematics in both. The extracted figures come from the ``.ci/run`` of
commit 0af2bad on a clean clone (2026-12-22). The schematic figures come from ``signoff run
--only spec`` on a copy of signoff/orobal.toml without the three layout keys, on the same
circuit, benches and model on 2026-12-22; every bench ran to the end in it. The table is made by
``python3 -m meas.table VALUES --schematic SCHEMATIC_VALUES`` and set as reStructuredText. Loss
is positive where the extracted figure is worse. xccsd is sized on the extracted LNA, so the
schematic alone misses balun_gain at ss_cold (1.135 dB) and its phase error leans the other
way. The mismatch rows also move because the extracted netlists draw their mismatch in another
device order, and the logic and flow rows do not depend on the analog netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Loss
   * - function_tt
     - ≥ 16 dB
     - 20.9 (tt)
     - 20.19 (tt)
     - +0.706
   * - conversion_gain_hg
     - ≥ 16 dB
     - 18.61 (ss_hot_lowr)
     - 17.87 (ss_hot_lowr)
     - +0.735
   * - power_hg
     - ≤ 19 mW
     - 13.38 (tt)
     - 13.38 (tt)
     - -0.001
   * - s11_hg
     - ≤ -8 dB
     - -12.57 (ss_hot_highr)
     - -12.31 (ss_hot_highr)
     - +0.257
   * - s11_lg
     - ≤ -8 dB
     - -15.04 (ff_cold)
     - -14.48 (ff_cold)
     - +0.564
   * - s11_hg_stretch
     - ≤ -12 dB (stretch)
     - -14.29 (tt)
     - -12.96 (tt)
     - +1.33
   * - nf_lna
     - ≤ 5 dB
     - 4.343 (ss_hot_lowr)
     - 4.45 (ss_hot_lowr)
     - +0.107
   * - balun_gain
     - ≤ 1 dB
     - 1.135 (ss_cold)
     - 0.7873 (ss_cold)
     - -0.348
   * - balun_phase
     - ≤ 6 deg
     - 4.35 (ss_cold)
     - 3.04 (ff_cold)
     - -1.31
   * - psrr
     - ≥ 35 dB
     - 40.62 (ss_cold)
     - 40.42 (ff_cold)
     - +0.197
   * - psrr_mismatch
     - ≥ 35 dB
     - 39.47 (tt)
     - 38.03 (tt)
     - +1.44
   * - stability_lna
     - ≥ 45 deg
     - 180 (tt)
     - 180 (tt)
     - +0
   * - stability_balun
     - ≥ 45 deg
     - 180 (tt)
     - 180 (tt)
     - +0
   * - startup_balun
     - ≤ 2000 ns
     - 1598 (ss_cold)
     - 1605 (ss_cold)
     - +6.81
   * - iip3_hg
     - ≥ -14 dBm
     - -7.475 (ss_hot_highr)
     - -6.673 (ss_hot_highr)
     - -0.802
   * - model_agreement
     - ≤ 1 dB
     - 0.04204 (ss_cold)
     - 0.03353 (ss_cold)
     - -0.00851
   * - p1db_lg
     - ≥ -8 dBm (stretch)
     - -4.91 (ss_cold)
     - -4.697 (ss_cold)
     - -0.213
   * - logic_bench
     - ≤ 0
     - 0 (tt)
     - 0 (tt)
     - +0
   * - logic_reset
     - ≤ 0
     - 0 (tt)
     - 0 (tt)
     - +0
   * - flow_routed
     - ≤ 0
     - 0 (tt)
     - 0 (tt)
     - +0
   * - flow_slack_slow
     - ≥ 0 ns
     - 4.688 (tt)
     - 4.688 (tt)
     - +0
   * - flow_slack_fast
     - ≥ 0 ns
     - 4.283 (tt)
     - 4.283 (tt)
     - +0
   * - conversion_gain_lg
     - ≥ 0 dB (stretch)
     - 5.816 (ss_hot_lowr)
     - 5.746 (ss_hot_lowr)
     - +0.0706
   * - if_cm_hg
     - ≥ 0.5 V
     - 0.573 (ss_hot_highr)
     - 0.5732 (ss_hot_highr)
     - -0.000178
   * - if_cm_lg
     - ≥ 0.5 V
     - 0.5807 (ss_hot_highr)
     - 0.5808 (ss_hot_highr)
     - -6e-05
   * - stability_lna_open
     - ≥ 45 deg
     - 180 (tt)
     - 180 (tt)
     - +0
   * - stability_balun_open
     - ≥ 45 deg
     - 84.63 (ff_cold)
     - 85.01 (ff_cold)
     - -0.379
   * - stability_lna_short
     - ≥ 45 deg
     - 180 (tt)
     - 180 (tt)
     - +0
   * - stability_balun_short
     - ≥ 45 deg
     - 80.04 (ff_cold)
     - 80.47 (ff_cold)
     - -0.429
   * - balun_gain_mismatch
     - ≤ 1 dB
     - 0.6803 (tt)
     - 0.3187 (tt)
     - -0.362
   * - balun_phase_mismatch
     - ≤ 6 deg
     - 2.37 (tt)
     - 2.015 (tt)
     - -0.356
   * - balun_gain_fast_hot
     - ≤ 1 dB
     - 0.05288 (ff_cold)
     - 0.2169 (ff_cold)
     - +0.164
   * - balun_phase_fast_hot
     - ≤ 6 deg
     - 0.3771 (ff_cold)
     - 3.225 (ff_cold)
     - +2.85
   * - psrr_fast_hot
     - ≥ 35 dB
     - 48.34 (ff_cold)
     - 47.87 (ff_cold)
     - +0.475
   * - psrr_mismatch_hot
     - ≥ 35 dB
     - 33.41 (ss_hot_highr)
     - 32.61 (ss_hot_highr)
     - +0.793
   * - powerdown_current
     - ≤ 75 uA
     - 57.46 (ss_hot_lowr)
     - 57.46 (ss_hot_lowr)
     - -0.0046
   * - device_voltage_hg
     - ≤ 1.65 V
     - 1.409 (ff_cold)
     - 1.409 (ff_cold)
     - +0.00033
   * - device_voltage_lg
     - ≤ 1.65 V
     - 1.408 (ff_cold)
     - 1.408 (ff_cold)
     - +0.00021
   * - device_voltage_pd
     - ≤ 1.65 V
     - 1.32 (ff_cold)
     - 1.32 (ff_cold)
     - +0.00021
   * - device_voltage_hg_supply
     - ≤ 1.32 V (stretch)
     - 1.409 (ff_cold)
     - 1.409 (ff_cold)
     - +0.00033
   * - device_voltage_lg_supply
     - ≤ 1.32 V (stretch)
     - 1.408 (ff_cold)
     - 1.408 (ff_cold)
     - +0.00021
   * - junction_forward
     - ≤ 100 mV
     - 0.7738 (ss_cold)
     - 0.398 (ff_cold)
     - -0.376
   * - turnon_hg
     - ≤ 3000 ns
     - 2476 (ss_cold)
     - 2507 (ss_cold)
     - +31.2
   * - turnon_lg
     - ≤ 1500 ns
     - 742.5 (ss_cold)
     - 775.6 (ss_cold)
     - +33.1
   * - model_compression
     - ≤ 1 dB
     - 0.01218 (ss_cold)
     - 0.008842 (ss_cold)
     - -0.00334

The main costs are the HG gain (0.74 dB at ss_hot_lowr), the HG match at tt (1.33 dB, the
stretch row), the rejection under mismatch (1.44 dB at tt, 0.79 dB at ss_hot_highr) and the
LNA phase at the fast-hot point (2.85 degrees), all from the capacitance at the CG and CS
drains described above. Every row of the specification is met on the extracted core except
psrr_mismatch_hot, the project row that signoff/pending holds.

Release margins
---------------

These entries come from ``signoff sim`` runs on 2026-12-22. They are on the schematic unless an
entry names the extracted core.

* **CG headroom at the fast-hot crossing.** At ff, 1.08 V and 85 C with wcs passives, the CG
  device sat 0.15 V above its source against a saturation voltage of 0.22 V. The balun error
  there was 2.56 dB and 7.1 degrees. The CG replica's source now sits on an rppd divider from
  vdd. A copy of the replica over an rppd sets a separate LNA master (pmir_lna), so the CG, FB
  and CS currents fall with the supply and the rppd corner. At the crossing the balun error is
  now 0.06 dB and 0.75 degrees, and the worst of 30 seeds 0.26 dB and 2.24 degrees (extracted).
* **LNA master that never started.** The new master and the CG replica feed each other.
  Outside HG, vb_cg is held at vss and pmir_lna is parked at vdd, so turn-on in HG stayed at
  zero current, and turnon_hg read the 6000 ns run length. A weak PMOS kicks pmir_lna and lets
  go once vb_cg is up. A first kick through 100 kohm from hg_en drew 12 uA from the decoder
  output, moved the Rp switch gate and cost 0.4 dB of rejection at ss_cold.
* **Turn-on below the current floor.** The turn-on bench counts a point as settled only at 80%
  of the 9.9 mA HG budget. With the current that tracks the supply, HG drew 7.91 mA at
  ss_hot_highr, and turnon_hg read 6000 ns there. The master's rppd went from 12.6 um to
  12.2 um. That gives 8.07 mA there and turn-on at 2217 ns.
* **LNA noise.** The extracted noise figure was 4.59 dB at ss_hot_lowr, against a budget of
  4.5 dB. The CS device went to 28 fingers and the CG to 14, Rp to 450 ohm, and the first
  coupling strings to six units a side. The noise figure is now 4.33 dB on the schematic and
  4.45 dB extracted. A smaller xccsd gave less noise but lost the extracted phase at ff_cold
  (5.35 degrees at 15 um), so it stays at 15.3 um (17 um since, below).
* **Mixer gain and IF headroom.** With a fixed pair current, the rsil loads span 287 to
  565 ohm over the corners. The IF drop therefore ran from 0.32 to 0.61 V: the cold low-R
  corners lost gain and the hot high-R corners lost headroom (LG IF common mode 0.29 V at the
  crossing). The pair currents now follow 1/rsil through an rppd-to-rsil reference. The HG pair
  is 30 um a half, and PMOS bleeds carry a quarter of the pair current past the loads. HG gain is
  at least 18.07 dB extracted, and the IF common mode is at least 0.57 V in both modes.
* **Bias line ripple under mismatch.** With the pair halves split into instances, 30 seeds
  gave 37.6 dB at tt and 32.6 dB at ss_hot_highr, because vb_mhg carried 6% of the supply ripple
  at 1 MHz. Long and self-cascoded mirrors and a 3.8 pF line capacitor cut that to 2.4%, and
  ss_hot_highr reached 38.9 dB. But the self-cascode carried 34 uA, and HG gain at ss_hot_lowr
  fell to 17.39 dB. Two attempts that restored the current gave 33.65 and 33.53 dB again. The
  row psrr_mismatch_hot stands in signoff/pending with 32.57 dB (extracted, seed 21; 32.61 dB
  after the xccsd change below).
* **Extracted phase after the mixer merge.** The CI run of commit 97e84e6 failed balun_phase
  at ff_cold (6.37 degrees) and balun_phase_fast_hot (6.58 degrees) on the extracted LNA, which
  the schematic gave as 3.52 and 3.98 degrees. Removing the extracted LNA's wire capacitances
  one at a time at tt showed the cause: about 17 fF on the CG drain (7.4 fF to vss, 6.9 fF to
  the input, 3.0 fF to outp) and 10 fF on each output lag the CG side by some 3 degrees more
  than the schematic (5.05 against 2.14 degrees; without the CG drain's 7.4 fF to vss, 3.76
  degrees; without the outputs' 10 fF, 3.95 degrees). The CS output led at every corner (173.4
  to 177.2 degrees of the 180). xccsd went from 15.3 um to 17 um (351 to 433 fF) after a sweep
  of 15.3, 16.5, 17 and 17.5 um on the extracted netlists of the five corners and the crossings
  ff_hot_lowv and ff_hot_lowv_highr. At 17 um the worst phase error is 3.04 degrees at ff_cold
  and 3.22 degrees at the fast-hot row's point, 2.75 degrees at ss_cold_highv_lowr, and the
  worst gain imbalance 0.79 dB at ss_cold (16.5 um: 4.22 degrees and 0.63 dB; 17.5 um: 0.95 dB
  at ss_cold). The 30 seeds at tt give 0.32 dB and 2.01 degrees. HG gain at ss_hot_lowr fell
  from 18.07 to 17.87 dB, and the noise figure there is 4.45 dB (extracted). The mismatch
  seeds run at ss_cold, outside the row, reach 1.05 dB (seed 1), so the ss_cold gain imbalance
  is the margin to watch when the mixer is drawn.
* **Where the rejection tail comes from.** On the extracted core, after the xccsd change, the
  30 seeds give 38.03 dB at tt (the goal of 38 dB, met by 0.03 dB) and 32.61 dB at
  ss_hot_highr (seed 21, HG with lop low, at 20 MHz; 3 of 30 seeds under 35 dB). On seed 21 each suspect node was tied to a
  1 nF capacitor in a copy of the run: vb_lo (32.29 dB), vb_mhg (32.52 dB), the bleed gate to
  vdd (33.25 dB), the HG pair gates (35.82 dB), the LNA outputs (35.83 dB), and the gate of the
  on switches (39.07 dB). The switch gate carries half the supply ripple from vb_lo and the
  IF, its sources follow it, and the pair halves' output conductances turn that into a
  differential current. This was an analysis, not a fifth attempt, and the row stays in
  signoff/pending with 32.61 dB.
* **Model held at tt's swing.** The held LO swing was 0.483 V at every corner, and the HG
  compression was fitted with the LO held. The held swing now comes from each corner's
  coupling, and HG gm and knee are fitted to running-LO conversion runs at -30 and -16 dBm.

Front-end repairs
-----------------

These entries come from ``signoff sim`` runs on 2026-12-22 and 2026-12-23 with the LNA, balun
and bias extracted and the mixer as a schematic, unless an entry says otherwise. Mismatch tails
are compared over 120 seeds at ss_hot_highr (``signoff sim signoff/orobal.toml psrr --corner
ss_hot_highr --samples 120``), because adding a device reorders the draws of the row's 30.

* **The switch gates are not the path of the rejection tail.** The entry above reports that tying
  the on-switch gate to 1 nF gave 39.07 dB on seed 21. Repeated on the landed circuit (seed 21,
  HG, lop low), 1 nF on the on-switch gate gives 32.21 dB, and 1 nF on both quad gates 32.21 dB,
  so quieting the gates cannot mend the row. The gates carry 23% of the ripple at 20 MHz, but the
  on switches of a held state sit in triode (0.12 V across them at ss_hot_highr), so each pair
  drain follows its IF node more than its gate.
* **Where the tail comes from.** A linear sensitivity run (each MOS of the mixer and the LNA moved
  by one sigma of the kit's mismatch model in turn, the complex IF vectors summed over random
  draws) puts most of it on the HG pair's threshold draws. A pair offset sets the two IF nodes a
  few mV apart, and the share of the IF's supply ripple (0.9 V/V at 20 MHz) that each triode
  switch passes to its pair drain, and that the pair's output conductance turns into current,
  depends on that level. A 17 uA DC current drawn from one IF node alone moved the differential
  ripple at 1 MHz by 2.4e-3 of the supply, as much as one sigma of the threshold of one pair
  instance. Lifting both IF levels takes the switches toward saturation: ideal 300 uA sources into
  both IF nodes gave 36.37 dB over the row's 30 seeds, and 400 uA gave 38.06 dB. The bleeds cannot
  carry that much within their headroom at ss_hot_lowr without leaving saturation and loading the
  IF (17.55 dB of HG gain there with 0.47 mA bleeds).
* **Attempt 1, single-finger pair instances.** Each HG pair half as 15 one-finger instances, which
  averages the per-instance length draws: 29.79 dB over the row's 30 seeds, 8 under 35 dB. The
  length draws were not the main term. Rejected.
* **Attempt 2, a narrower quad.** Switches of 20 um and 15 um sit less deep in triode and gave
  34.06 and 35.09 dB over the 30 seeds, but HG gain at ss_hot_lowr fell to 17.48 and 17.02 dB,
  under the 17.5 dB goal, because they commutate more slowly. The 20 um quad with 441 ohm loads, 2
  kohm second coupling sections and a larger bleed gave 34.90 dB at 17.55 dB and 0.2 dB more
  front-end noise. Rejected.
* **Attempt 3, a lower vb_lo in HG.** The vb_lo stack has a foot of its own in each mode, and the
  HG foot is 1.1 kohm in place of 3.2 kohm, so vb_lo sits 85 to 90 mV lower in HG and the on
  switches of a held state run nearer saturation. On the schematic the 30 seeds went from 34.06 to
  36.28 dB with a 1.33 kohm foot for both modes, at 0.14 dB of HG gain at ss_hot_lowr, but LG
  start-up never settled at ss_hot_highr, because the LG pair current with the LO held fell under
  the start-up floor. LG keeps the 3.2 kohm foot. Over 120 seeds at ss_hot_highr, 22 fall under 35
  dB before this change and 5 on the final circuit (24 on the landed circuit), with the worst at
  32.13 dB. The change is kept. The row's own 30 seeds give 32.13 dB (seed 14, HG, lop low), and 2
  of them fall under 35 dB. On seed 14 the pair gates tied to 1 nF give 35.59 dB and the LNA
  outputs tied 35.53 dB, so the LNA's differential ripple and the mixer's own term each leave it
  near 35.5 dB. Before xcgt's retune (below), a shorter HG foot of 0.5 kohm lifted seed 14 from
  32.63 dB to only 34.31 dB. The row stays in signoff/pending. The lower vb_lo costs linearity where
  the pair's drain sits lowest: the transistors' two-tone IIP3 at ss_hot_highr went from -6.76 to
  -7.57 dBm (``make two-tone``), against the -10 dBm budget, and -6.26 to -5.82 dBm at tt.
* **IF bleeds.** Each bleed was a plain PMOS at 0.28 mA (gm/ID 7.6) whose noise current matched a
  277 ohm resistor beside the 420 ohm load (``frontend_noise`` device breakdown at tt). Each
  source now sits on four 2.6 kohm rppd units against one under a diode of a quarter the width, at
  0.34 mA and 0.22 V of drop at tt, and matches an 858 ohm resistor. The front-end noise estimate
  fell by 0.28 dB at tt and ss_hot_lowr (``frontend_noise``). A first try with 0.47 mA bleeds over
  260 ohm lifted the IF level 0.09 V, but the bleeds then ran near triode (0.17 V across them
  against a saturation voltage of 0.27 V at tt with the LO held at the pins) and HG gain at
  ss_hot_lowr fell to 17.55 dB.
* **IF offset.** The front-end noise bench prints the differential IF level in both held LO
  states. The pair's offset changes sign with the state, so their mean stands for the offset with
  the LO running. Over 30 seeds at tt the landed circuit gave 1.76 mV, and a sensitivity run at tt
  on this circuit puts 0.17 mV a sigma on each quad switch's threshold, 0.11 mV on each switch
  length and 0.10 mV on each degenerated bleed, about 0.46 mV in all. The bleeds were not the main
  term.
* **LNA master in triode.** The master's NMOS copy sat 0.15 V across against 0.17 V of saturation
  voltage at ss_hot_highr, and HG drew 8.06 mA against the turn-on floor of 7.92 mA. The LNA's
  PMOS units went from 16 um to 40 um (gm/ID near 10), so their VSG is 0.1 V lower and the copy
  keeps 24 mV or more over its saturation voltage at 1.08 V. The HG current then rose 3% at
  ss_hot_highr, and the lower HG vb_lo took 0.3 mA of mixer current back. The master's rppd went
  from 12.2 um to 11.4 um, and HG now draws 6.9% over the floor at ss_hot_highr (project row
  current_margin_hg, at least 5%). The bias layout's resistor row had to swap two resistors,
  because the shorter rppd put two risers 0.4 um apart.
* **Rejection goal at tt after the LNA current rose.** The first clean-clone CI run of this
  change failed the goal spec.psrr_mismatch: 37.34 dB at tt (seed 3, HG) against 38 dB. The 5%
  more LNA current moved the balance of the two LNA outputs' supply ripple, which xcgt sets, and
  the nominal HG rejection at tt fell from 43.28 dB (master rppd 12.2 um) to 41.98 dB (11.4 um,
  schematic). xcgt went from 7.5 um to 8 um (96 fF) after a sweep of 7.5, 7.8 and 8.1 um at the
  five corners on the schematic (the lowest corner 40.3, 41.2 and 40.2 dB). On
  the extracted core at 8 um the 30 seeds at tt give 38.18 dB, and the nominal rejection is at
  least 40.91 dB, at ss_cold.
* **Crossings on the repaired circuit.** ``make crossings`` on 2026-12-23 meets every row at the
  three crossings. Three stretch rows miss there: the switch gates reach 1.344 V in HG and
  1.468 V in LG at ss_cold_highv_lowr, and the HG match, whose -12 dB stretch limit is set at tt,
  reads -11.77 dB there against -12.12 dB before the LNA current rose.
* **Comments against the circuit.** The LNA comment gave 4% of the supply ripple on vb_cg. The
  bias divider puts 27% on it at 1 MHz and 6.1% at 20 MHz (tt), and with a ripple-free divider the
  schematic gives 39.80 dB at tt against 43.58 dB, so about 4 dB of the nominal rejection rests on
  that path. It is kept and the comments say so. The mixer-line follower copies its rppd voltage 1
  to 13% low (6% at tt), and the bleed is 0.22 to 0.25 of the pair current.

Fast and hot at the highest supply
----------------------------------

These entries come from ``signoff sim`` runs on 2026-12-23, with the LNA, balun and bias
extracted unless an entry names the schematic. Operating points are ``.op`` on the schematic.

* **CG device in triode at ff, 1.32 V and 85 C.** The rows balun_gain_fast_hot_highv and
  balun_phase_fast_hot_highv were added at that point with the fast corner's passives, and their
  first run (``signoff sim signoff/orobal.toml balun --corner ff_cold --at vdd=1.32 --at
  temp=85``) missed with 1.64 dB and 3.42 degrees. With typical passives the CG device carried
  1.28 mA and sat 0.181 V across against a saturation voltage of 0.221 V. Of that current the FB
  device took 0.38 mA, Rp 0.73 mA, and the balun NMOS 0.17 mA (54 uA at 1.08 V, 9 uA at tt). In
  HG the balun's PMOS is off, but its NMOS has its gate on rfin and its drain on rfin through Rf,
  so it is a diode across the input whose current grows steeply with the input level, which
  follows a quarter of the supply. At ff, 1.08 V and 85 C the CG device had no headroom left
  either (0.200 V against 0.201 V). A 200 um foot switch under the NMOS now opens in HG. The
  balun then draws under 1 uA from rfin, and the CG device keeps 21 to 23 mV over its
  saturation voltage at 1.08 V and 30 to 34 mV at 1.32 V, fast and hot. In LG the switch is
  about 3 ohm and costs 0.10 to 0.14 dB of LG gain, and the LG match improves by about
  0.35 dB.
* **Foot switch on lg_en.** The first foot was gated by lg_en, so it opened in power-down too.
  rfin then floats in power-down, HG turn-on starts from another input level, and turnon_hg read
  3190 ns at ss_cold against 3000 ns (2481 ns before). The foot is gated by hg_enb, so power-down
  leaves the NMOS as it was, and turn-on reads 2481 ns there.
* **Supply rejection after the foot.** Without the NMOS's 0.27 mS on rfin at tt (about 1 mS at
  ff_cold) the HG ripple balance moved. Nominal HG rejection fell from 41.33 to 39.20 dB at
  ff_cold and from 42.89 to 42.13 dB at tt, and the row's 30 seeds at tt, which the new devices
  reorder, gave 37.36 dB against the 38 dB goal. A retune of xcgt to 8.2 and 8.4 um gave
  37.67 and 37.98 dB at tt, with ss_cold falling to 40.27 and 39.61 dB, and was rejected. On
  seed 24 the HG pair gates carry 3.4% of the supply ripple as common mode at 20 MHz and 0.2% as
  differential, and tying either the gates or the LNA outputs to 1 nF lifted the 30 seeds to
  41.98 dB, so the tail at tt is the LNA outputs' common-mode ripple that the pair's mismatch
  turns differential. The HG gate resistors went from 3 to 2 kohm, which moves the second
  coupling corner from 100 to 160 MHz. Nominal rejection is now 42.50 dB or more (ff_cold), the
  30 seeds at tt give 39.82 dB, and those at ss_hot_highr 33.97 dB (the row stays in
  signoff/pending). HG gain at ss_hot_lowr fell from 17.76 to 17.63 dB against the 17.5 dB goal,
  and the front-end noise estimate there rose from 6.92 to 7.05 dB.
* **Rejection tail at ss_hot_highr.** Over 120 seeds there (``signoff sim
  signoff/orobal.toml psrr --corner ss_hot_highr --samples 120``), 11 fall under 35 dB, 3 in HG
  and 8 in LG, against 5 of 120 on the previous circuit. The foot leaves the LG ripple as it was:
  on the schematic at ss_hot_highr without mismatch, bout carries 0.217 V/V at 20 MHz against
  0.218 V/V without the foot, and LG rejection reads 43.21 against 43.15 dB. That points at the
  reordered draws rather than the circuit, but it was not proven with a seed-by-seed run.
* **Result.** ``signoff run signoff/orobal.toml --only spec,goals`` on the extracted core meets
  the fast-hot rows with 0.71 dB and 2.77 degrees at 1.32 V and 0.62 dB and 2.71 degrees at
  1.08 V. The worst gain imbalance of the five corners is 0.55 dB at ss_cold, the worst phase
  error 2.99 degrees at ff_cold, and every row holds where it held before. ``make crossings``
  with ff, 1.32 V, 85 C and typical passives added (ff_hot_highv) meets every row at the four
  crossings, with 0.61 dB and 1.11 degrees at ff_hot_highv. Only stretch rows miss there (HG
  match at -11.95 dB, switch gates at 1.333 V).

Crossings
---------

``make crossings`` ran every bench once at ff, 1.08 V, 85 C with typical passives, at ss,
1.32 V, -40 C with bcs passives, and at ff, 1.08 V, 85 C with wcs passives, with the three drawn
blocks extracted (doc/crossings.rst, 2026-12-21).

* **CG headroom at ff, 1.08 V, 85 C and wcs.** The LNA outputs fall out of balance (2.56 dB and
  7.1 degrees) and HG rejection drops to 33.6 dB. The CG current rises to 0.95 mA there, because
  the FB device carries 0.30 mA at ff against 0.22 mA at ss, and with wcs RLCG the CG drain sits
  0.15 V above its source against a saturation voltage of 0.22 V. The first cut missed the same
  case with 6 um load units (1.37 dB, 4.4 degrees, 38.2 dB), and the longer units of attempt 2
  made it worse. The case stood in signoff/pending until the CG headroom was mended (Release
  margins above); the ``make crossings`` of 2026-12-22 gives 0.08 dB, 0.20 degrees and 42.65 dB
  there on the extracted core.
* **Gate voltage at ss, 1.32 V, -40 C.** The switch gates reach 1.47 V, within the 1.65 V
  rating.

Design review findings
======================

The plan was reviewed before any design work, and the first-cut circuit again before its
margins were closed and its core drawn. Each finding below was shown with a concrete failing
case. The last column says which run or test covers the finding today, and which part it still
waits for. DR1 to DR13 are findings on the plan, LR1 to LR5 on the first-cut circuit, RR1 to
RR9 on the signed-off front-end, QR1 to QR5 on the plan of the quadrature receiver, RL3 and RL6
to RL9 on the released front-end, and RC1 and RC2 on the repaired front-end.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The supply-rejection bench held only the LO pins at DC. With the LO AC-coupled, every
       switch sat half on, the differential IF was zero and the rejection read as infinite.
     - The ``psrr`` bench holds each LO state at the switch gates through 1 kH chokes from DC
       sources, at the levels the running LO reaches, and takes the worst of both states and
       both modes.
     - Now: ``psrr`` at every corner (row psrr) and 30 seeds (row psrr_mismatch). The log
       prints the gate levels of each state.
   * - DR2
     - high
     - Supply ripple reached the FB gate through the CG drain and was amplified as a signal,
       giving 14 to 20 dB of rejection through a first-order coupling.
     - Two RC sections near 100 MHz between LNA and mixer, the FB gate coupling corner near
       100 MHz, and balanced supply sensitivity of the two LNA outputs. In the circuit the FB
       gate is coupled from outp after the first section, outn carries a copy of that branch,
       the CG and FB lines are filtered through 50 kohm, and a MIM ratio makes vb_cg follow 4%
       of the ripple to cancel the difference between the CG and CS drains.
     - Now: row psrr at every corner.
   * - DR3
     - high
     - Common-mode ripple at the tail-less HG pair became differential through switch and gm
       mismatch, 28 to 35 dB at the worst of 30 seeds.
     - The second-order coupling cuts the common-mode gate ripple by about 15 dB, and the
       mismatch term is budgeted (41 dB at the worst seed).
     - Now: row psrr_mismatch (30 seeds at typical).
   * - DR4
     - high
     - The LG inverter biased by VDD alone lost its current at ss_cold, stopped inverting and
       left S11 at -5 to -8 dB.
     - The balun PMOS is a current source on a vdd-referenced mirror line (vb_bal) with its
       gate AC-coupled from the input. The NMOS self-biases through Rf. The gate coupling corner
       sits near 100 MHz, so the PMOS current holds to the supply through 20 MHz.
     - Now: row s11_lg at ss_cold and the project row on LG conversion gain at every corner.
   * - DR5
     - medium
     - With gmFB·RLCG near 1 the FB device had to sink the whole CG current at gm/ID 2.5, in
       triode or with its gate near 1 V.
     - A bleed resistor Rp switched by hg_en carries most of the CG current, FB runs saturated
       near gm/ID 7, and Rin and the noise budget include Rp and gdsFB.
     - Now: rows s11_hg and nf_lna at ss_hot_lowr, and the LNA operating point printed by
       ``lna_noise``.
   * - DR6
     - high
     - With n = 4 the LNA noise figure at ss_hot reached 4.8 to 4.9 dB before extraction.
     - n = 6 (CS at 6 mA), with S11 rechecked for the larger CS gate.
     - Now: row nf_lna at every corner on the extracted core, and the model bench's noise
       fit.
   * - DR7
     - high
     - The coupling resistor loaded the CG output four times harder than the CS output,
       1.6 dB of imbalance, and the CG pole sat near 4 GHz.
     - The coupling's first resistor is part of each load ratio and comes from the load's rppd
       array, and the CS node gets a MIM capacitor so that both time constants match.
     - Now: rows balun_gain and balun_phase at every corner on the extracted core.
   * - DR8
     - medium
     - A model that compressed only in the LNA read IIP3 about 10 dB optimistic, since the HG
       pair compresses first.
     - Compression is fitted from the IF current of the LNA and HG pair at five levels up to
       -15 dBm, the HG pair gets I/gm of at least 0.14 V, and a project row compares model and
       transistors at -22 dBm.
     - Now: ``model`` at every corner fits the tanh from the LO-held IF current at five levels
       a mode (rows iip3_hg and p1db_lg), and the project row model_compression compares model
       and transistors at -22 dBm. The HG pair's I/gm is in the mixer's sizing script.
   * - DR9
     - medium
     - A start-up bench with the LO running for 4 us cost 19 to 114 CPU minutes a corner.
     - ``startup`` holds the LO at DC. Start-up with the LO running becomes a make target.
     - Now: CPU time of ``startup`` in the README, and ``make startup-lo`` (3 us with the LO
       running, judged on means over each LO period), which settles in 1344 ns at tt against
       1341 ns with the LO held (doc/records/startup_lo.txt). It took about 3 CPU hours.
   * - DR10
     - high
     - Judged against its own final value, a balun that never starts settled at once and
       passed.
     - Settling is judged against a second run at full VDD, with absolute windows on supply
       current and balun output. A run that never settles prints the run length.
     - Now: row startup_balun, and measurement tests with a dead stage and a low-current
       stage that must print the run length.
   * - DR11
     - medium
     - rsil's +3100 ppm/K put the mixer load drop at 0.67 V at ss, 1.08 V, 85 C and wcs.
     - Corners ss_hot_lowr and ss_hot_highr, rsil loads near 420 ohm, vb_lo from a replica
       with an rsil load, and crossing runs outside CI. The loads are 390 ohm, so the drop stays
       at 0.57 V, and vb_lo is an rsil load over a switch replica and an rppd foot, which keeps
       the pair drain clear at the LO crossing.
     - Now: row conversion_gain_hg at ss_hot_highr, and the crossing runs of ``make
       crossings`` recorded in doc/crossings.rst.
   * - DR12
     - medium
     - Power-down opened the iref path and removed vb_lo while the LO could still run.
     - The iref diode is never switched, mirror gates go to their off rail, and vb_lo is
       parked near mid-supply.
     - Now: the ``powerdown`` bench at every corner, with the LO running (rows
       powerdown_current, device_voltage_hg, device_voltage_lg, device_voltage_pd,
       junction_forward), and the en turn-on in both modes with the LO held (rows turnon_hg,
       turnon_lg).
   * - DR13
     - medium
     - The decoder has no timed path, so the flow reported infinite slack.
     - A virtual clock with input and output delays on every port, and a report with no timed
       path fails.
     - Now: ``flow`` constrains every port to a 10 ns virtual clock, and its timing script
       fails when a port starts or ends no timed path. tests/test_flow.py feeds the report
       reader a report with no path, which must fail. Rows flow_slack_slow and flow_slack_fast.
   * - LR1
     - high
     - Margins too thin for the drawn core: HG conversion gain 16.48 dB at ss_hot_lowr, LNA
       noise figure 4.63 dB there, and 35.84 dB at the worst of 30 rejection seeds.
     - Budgets of at least 17.5 dB, at most 4.5 dB and at least 38 dB on the schematic before
       drawing. The LNA load units are 10% longer, the pair lines are filtered, the LG coupling
       corners sit near 200 MHz and the LG pair is longer. The gain budget at ss_hot_lowr and
       the LG rejection budget are still missed after three attempts each (design notes,
       Margins before drawing). The noise figure then read 0.14 dB high (design notes,
       Benches), and corrected it meets its budget on the schematic (4.47 dB) but not on the
       extracted core (4.59 dB).
     - Rows conversion_gain_hg, nf_lna and psrr_mismatch at every corner on the drawn LNA,
       balun and bias, and the schematic-against-extracted table in the design notes.
   * - LR2
     - medium
     - The stability figure read 180 degrees wherever the loop gain stayed below 1, and the
       balun loop crossed 1 with the source open (peak 11.3).
     - ``stability`` prints each loop's peak loop gain, number of crossings and gain margin,
       and runs the source at 50 ohm, open and shorted behind the DC block.
     - Rows stability_lna_open, stability_balun_open, stability_lna_short and
       stability_balun_short at every corner, and the ``stability`` log.
   * - LR3
     - medium
     - The switch gates peak at 1.31 V at tt, and nothing checked device voltages.
     - The ``powerdown`` bench reports the largest voltage across two terminals of every
       device with the LO running, in HG, LG and power-down. The gates reach 1.41 V at ff_cold,
       within the 1.65 V gate rating of the kit's process specification but above the 1.32 V
       supply.
     - Rows device_voltage_hg, device_voltage_lg and device_voltage_pd (1.65 V), and stretch
       rows device_voltage_hg_supply and device_voltage_lg_supply (1.32 V), which miss at
       ff_cold.
   * - LR4
     - low
     - The IF common mode moves by 80 mV between HG and LG at tt.
     - The datasheet gives it per mode.
     - The datasheet's electrical characteristics, from ``conversion`` (if_cm_hg_v and
       if_cm_lg_v at every corner). On the drawn core the step is larger than on the first cut,
       0.73 V in HG against 0.53 V in LG at tt, and LG reaches 0.32 V at the lowest corner.
   * - LR5
     - medium
     - Over 30 seeds the LNA gain imbalance reached 0.52 dB, because the CS current spread by
       4.6% (sigma) through one small vb_cs replica.
     - The vb_cs replica is two whole CS fingers at 1:13 fed by nine PMOS units, and the CS
       current's sigma is 3.1% against 2.4% for the CG branch.
     - Rows balun_gain_mismatch and balun_phase_mismatch (30 seeds at tt).
   * - RR1
     - high
     - At ff, 1.08 V, 85 C with wcs passives the CG device left saturation (VDS 0.15 V against
       0.22 V): balun error 2.56 dB and 7.1 degrees, HG rejection 33.6 dB.
     - The CG replica's source sits on an rppd divider from vdd, and a copy of the replica over
       an rppd sets the LNA master current, so the CG, FB and CS currents fall with the supply
       and the rppd corner. A start-up kick releases once vb_cg is up.
     - Project rows balun_gain_fast_hot, balun_phase_fast_hot and psrr_fast_hot (ff_cold at
       1.08 V and 85 C), and doc/crossings.rst.
   * - RR2
     - high
     - Over 300 seeds at tt the worst LG sample gave 33.0 dB, and at ss_hot_highr the worst of
       30 seeds 30.7 dB.
     - Each pair half is several instances, the mixer lines come from long or self-cascoded
       mirrors behind a firmer line capacitor. The ss_hot_highr budget is not met yet (see
       signoff/pending).
     - Row psrr_mismatch, goal spec.psrr_mismatch (38 dB), project row psrr_mismatch_hot and
       ``make psrr-seeds`` (doc/records/psrr_seeds.txt).
   * - RR3
     - high
     - The LG IF common mode fell to 0.32 V at one corner, and half-width IF loads were caught
       by no row that looks at headroom.
     - The pair currents follow 1/rsil through a load-tracking reference, and PMOS bleeds carry
       a quarter of the pair current past the loads, so the IF drop stays near 0.5 V.
     - Project rows if_cm_hg and if_cm_lg (0.5 V), and the planted fault if_load_half_width,
       now aimed at if_cm_hg.
   * - RR4
     - medium
     - HG gain kept 0.51 dB over its row at ss_hot_lowr before the mixer was drawn.
     - The HG pair is 30 um a half at gm/ID near 8, and the bleed lets its current rise
       without a larger load drop.
     - Row conversion_gain_hg, goals spec.conversion_gain_hg (17.5 dB) and spec.power_hg
       (15 mW), and the two-tone records at tt and ss_hot_highr.
   * - RR5
     - medium
     - The model's compression was fitted with the LO held at tt's gate swing, and its IIP3
       read 2.8 dB above the transistors' two-tone.
     - Held levels come from each corner's own LO coupling, and the HG gm and knee are fitted
       to running-LO conversion runs at -30 and -16 dBm.
     - Rows model_agreement, model_compression and iip3_hg, and the two-tone records.
   * - RR6
     - high
     - The bias block is drawn by a channel router inside the layout script (one Metal4 track
       per net per band), 94,757 um2 with about 80% empty, and every supply-side track crosses
       the quiet trunks.
     - Redraw the bias block by hand and compact, with the quiet lines kept away from vdd, the
       enables and mix_lo_top.
     - Waits for the hand-drawn analog core. The bias layout of this release follows the
       circuit's device changes only.
   * - RR7
     - medium
     - RLCG sits 22.5 um from the centroid of RLCS, the PMOS master is half a pitch off centre,
       the CG and FB copies sit 20.8 um from it, the balun mirror sits 60 um from its reference
       with no dummies, and the CG replica's finger is 3.6 um against 6 um in the CG device.
     - RLCG in the middle of the load row with RLCS split around it, the master in the middle
       of its row, unit fingers in every replica, and dummies beside every matched device.
     - Waits for the hand-drawn analog core (rows balun_gain_mismatch and psrr_mismatch on the
       extracted core will cover it).
   * - RR8
     - low
     - Long straight resistors set the block sizes, the CS gate runs 59 um beside vb_fb, no
       guard ring surrounds the RF devices, and no antenna rule is checked.
     - Fold the resistors into units, ring the CG, CS and FB devices, and run the kit's antenna
       check as a project check.
     - Waits for the hand-drawn analog core.
   * - RR9
     - medium
     - In a fresh clone ``make conversion`` stopped because the drawn blocks were not built, and
       the set-up line needed a system Python that accepts pip installs.
     - The Makefile builds build/venv from requirements.txt, the gm/ID tables and the layouts
       when they are missing, and puts the venv first on PATH for signoff's posts.
     - ``make conversion`` run in a fresh clone with an empty HOME and a PATH without the venv
       (9 min 36 s, gain_hg_db 18.78 dB at tt on the commit before this change's circuit), and
       ``.ci/run``, which calls ``make check``.
   * - QR1
     - high
     - Each half mixer of the quadrature receiver drives 840 ohm loads against 5 kohm a side of
       IF load, so a path gives 0.66 dB less than ``orobal`` at fixed gm/ID.
     - A path is budgeted within 0.2 dB of ``orobal`` at every corner, with each half HG pair
       near gm/ID 7.6 at the same load drop.
     - Waits for the quadrature receiver (a project row on HG gain a path).
   * - QR2
     - high
     - Two IFs fail supply rejection independently and half-size pairs spread more, so 30 fresh
       seeds all hold 35 dB with a chance near 0.15.
     - 38 dB at the worst of 30 seeds over both IFs, each pair half drawn as four instances,
       and the worst IF and seed named in the log.
     - Waits for the quadrature receiver (a project rejection row at 30 seeds).
   * - QR3
     - medium
     - Path gm differs with a sigma near 2%, so the worst of 30 seeds has about 0.39 dB of gain
       error and a 0.15 dB budget cannot be met.
     - Budget 0.3 dB and 1.4 degrees at the worst seed with split pairs (33.5 dB of image
       rejection), and the I/Q skew printed in ps.
     - Waits for the quadrature receiver (a project image-rejection row at 30 seeds).
   * - QR4
     - medium
     - Rail-to-rail LO buffers step the AC-coupled gates by 1.06 V at 1.32 V. A buffer resting
       low puts a gate at 1.72 V on its first edge after enable, and a short gate time constant
       lets it peak at 1.67 V at the lowest LO.
     - Buffer outputs rest high in power-down, a gate time constant of at least 7 ns, turn-on
       with the 2 x LO running at both band ends, and division shown from 0.76 GHz.
     - Waits for the quadrature receiver (device-voltage rows of both turn-on runs and the
       division row).
   * - QR5
     - medium
     - The quadrature plan counted 25 CPU minutes from the first plan's estimate, against about
       50 from measured times, and a divider start-up with the LO running through a full ramp
       would take hours.
     - Count from measured times, run ``conversion_iq`` in HG only in CI, and run divider
       start-up on the divider deck with a 100 ns ramp.
     - Waits for the quadrature receiver (CI time in the README).
   * - RL3
     - medium
     - psrr_mismatch_hot stayed at 32.61 dB (seed 21, HG, 20 MHz), and the recorded analysis put
       the tail on the ripple of the on-switch gates.
     - Tying both quad gates to 1 nF gave 32.21 dB on seed 21, so the gates are not the path.
       The tail comes from pair offsets that move the IF levels, on which the ripple that each
       triode switch passes to its pair drain depends. HG has its own vb_lo foot, 85 to 90 mV
       lower, so the held on switches run nearer saturation, and the bleeds are degenerated.
       Over 120 seeds at ss_hot_highr 5 fall under 35 dB against 24 on the landed circuit. The
       row's 30 seeds still give 32.13 dB after three further attempts (design notes, Front-end
       repairs), so it stays in signoff/pending.
     - Project row psrr_mismatch_hot, the 120-seed runs in the design notes, and the goal
       spec.psrr_mismatch (38 dB at tt).
   * - RL6
     - medium
     - The undegenerated PMOS bleeds put the noise of a 277 ohm resistor on each IF node beside
       the 420 ohm load, which no row saw.
     - Each bleed sits on four 2.6 kohm rppd units (a quarter of that under its diode) and now
       matches an 858 ohm resistor. A front-end noise estimate runs at every corner.
     - Project row nf_frontend (``frontend_noise``: the noise factor at the HG gates plus the
       white IF noise with the LO held, over the square-wave conversion gain, NMOS flicker left
       out), whose text says that it is an estimate.
   * - RL7
     - low
     - HG drew 8.07 mA at ss_hot_highr against the 7.92 mA turn-on floor, by a resistor trimmed
       to it, and the master's copy sat in triode.
     - LNA PMOS units of 40 um (VSG 0.1 V lower), so the copy keeps 24 mV or more over its
       saturation voltage at 1.08 V, and the master's rppd set for a margin of 5% or more.
     - Project rows current_margin_hg and current_margin_lg (at least 5%), printed by
       ``powerdown``.
   * - RL8
     - low
     - vb_cg carries 26% of the ripple at 1 MHz and 5.6% at 20 MHz, not the 4% of the LNA's
       comment, and about 4 dB of the nominal rejection rests on the divider.
     - The path is kept on purpose, and the comments in the LNA and bias give the true shares
       and the 3.8 dB that a ripple-free divider costs at tt (39.80 against 43.58 dB,
       schematic). xcgt went to 96 fF for the larger LNA current (design notes, Front-end
       repairs).
     - Row psrr at every corner.
   * - RL9
     - low
     - The bleed comment gave a fifth of the pair current for a quarter, the mixer-line follower
       copies its rppd voltage 6 to 13% low, and the IF offset at 30 seeds (1.75 mV) was not
       budgeted.
     - True comments in the mixer and bias. The degenerated diode puts the bleed reference's
       drain at 0.36 V at tt (0.60 V before). No self-cascode was added under it, since the
       bleed share only sets the IF level, which rows if_cm_hg and if_cm_lg hold. The IF offset,
       the mean of both held LO states, is a project row at 30 seeds and a datasheet line, and a
       sensitivity run puts most of it on the quad, not the bleeds.
     - Project row if_offset (3 mV, 30 seeds at tt) and the datasheet's IF offset line.
   * - RC1
     - high
     - balun_gain read 1.64 dB at ff, 1.32 V, 85 C, with the CG device in triode. The balun
       NMOS sank 0.17 mA of CG current through Rf.
     - A foot switch under the balun NMOS, open in HG.
     - Rows balun_gain_fast_hot_highv, balun_phase_fast_hot_highv.
   * - RC2
     - low
     - The datasheet said that a mode change settles within the turn-on times. LG to HG does not,
       because the CS gate recovers through 100 kohm.
     - The datasheet says so.
     - No run. A change to the datasheet alone.

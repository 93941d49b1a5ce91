* Noise-cancelling CG-CS balun LNA with a local feedback device around the CG stage
.subckt lna in fb outp outn vb_cg vb_fb vb_cs hg_en vdd vss

* Input conductance: gmCG (1 + gmFB RLCG') + 1/Rp + gdsFB, gmCG with gmb, near 17.5 mS so that
* the bondwire turns the 0.87 pF at rfin toward 50 ohm at 2.4 GHz ("An area-efficient broadband
* balun-LNA-mixer front-end for multi-standard receivers", Section 2, Eqs. 2 and 5).
* CG noise cancels for AvCS/AvCG = (1/Rs + 1/Rp + gdsFB)/(1/Rin - 1/Rp - gdsFB), about 1.5 here,
* since Rp and gdsFB divert part of the CG noise current from the source. At 2.4 GHz the residual
* is set by phase instead, so AvCS is held within 0.4 dB of AvCG over the corners.

* CG STAGE
xcg cgd vb_cg in vss sg13_lv_nmos w=84u l=0.26u ng=14         ; 0.99 mA at tt, two fingers over the script's 79 um hold the match against the larger Rp, gate line near 0.85 V
xcgc vb_cg vss cap_cmim w=30u l=30u                          ; 1.35 pF gate ground
* The CG gate follows part of the supply ripple on purpose, 27% at 1 MHz and 6.1% at 20 MHz at
* tt: the replica's supply divider in the bias block sets it below 2 MHz, and this capacitor
* against the 2.1 pF to vss above. The CS drain follows vdd about 0.1 V/V less than the CG drain
* (its gds against a 100 ohm load), and the ripple on vb_cg moves the input node and both drains
* so that the two outputs ripple alike.
xcgt vb_cg vdd cap_cmim w=8u l=8u                            ; 96 fF against 2.1 pF, tuned over the corners (script 97 fF)
xrlcg vdd cgd vss rppd w=3u l=6.6u b=0                       ; RLCG, one 594 ohm load unit, CG drain at 0.61 V

* LOCAL FEEDBACK
xfb fb fbg vss vss sg13_lv_nmos w=6.84u l=0.18u ng=6          ; 0.31 mA at tt, six fingers of the vb_fb replica
* The FB gate is taken from outp, after the first coupling section, so the CG drain ripple
* reaches it through two high-pass sections. From the drain itself it passed 0.2 at 20 MHz and
* came back to the outputs as a signal.
xcfb outp fbg cap_cmim w=8.4u l=8.4u                         ; 106 fF, 7x the FB gate
xrfb vb_fb fbg vss rppd w=0.5u l=28.5u b=0                   ; 15 kohm, 100 MHz corner, light load on outp

* FB COUPLING REPLICA
* outn carries a copy of the FB gate branch, so both outputs pass common-mode ripple alike.
* The FB gate itself is left out, because it is bootstrapped by the input at RF and a 15 fF
* copy unbalanced the outputs by 0.2 dB at the cold corners.
xcfbd outn fbd cap_cmim w=8.4u l=8.4u                        ; as xcfb
xrfbd vb_fb fbd vss rppd w=0.5u l=28.5u b=0                  ; as xrfb

* BLEED
xrp in rpb vss rppd w=3u l=5.2u b=0                          ; Rp 450 ohm plus the switch, lifted from 400 ohm for noise
xrpsw rpb hg_en vss vss sg13_lv_nmos w=20u l=0.13u ng=4      ; 32 ohm on, opens Rp outside HG

* CS STAGE
* The CS device is short, unlike the CG device, because six CG widths at 0.26 um put 0.7 pF on
* the input and S11 fails at 2.4 GHz. It carries 6.9 times the CG current.
xccs in csg cap_cmim w=52u l=52u                             ; 4 pF, 0.9 of the signal past the Miller load
xrcs vb_cs csg vss rppd w=0.5u l=190u b=0                    ; 100 kohm, the gate follows the input above 0.4 MHz, not vb_cs
xcs csd csg vss vss sg13_lv_nmos w=168u l=0.13u ng=28        ; 6.8 mA at tt, 28 fingers for noise
xrlcs1 vdd csd vss rppd w=3u l=6.6u b=0                      ; RLCS 111 ohm, 16/3 units tuned at 2.4 GHz (script 4.5)
xrlcs2 vdd csd vss rppd w=3u l=6.6u b=0
xrlcs3 vdd csd vss rppd w=3u l=6.6u b=0
xrlcs4 vdd csd vss rppd w=3u l=6.6u b=0
xrlcs5 vdd csd vss rppd w=3u l=6.6u b=0
xrlcs6 vdd csa vss rppd w=3u l=6.6u b=0                        ; string of three
xrlcs7 csa csb vss rppd w=3u l=6.6u b=0
xrlcs8 csb csd vss rppd w=3u l=6.6u b=0
* The drawn wires put about 17 fF on the CG drain (7 fF to vss, 7 fF to the input, 3 fF to outp),
* which lags the CG output some 3 deg more than the schematic does. xccsd is sized on the
* extracted LNA, so the schematic alone leans the other way by about as much.
xccsd csd vss cap_cmim w=17u l=17u                           ; 433 fF, CS lag matches the CG lag at 2.4 GHz on the extracted LNA

* OUTPUT COUPLING, FIRST SECTION
xc1p cgd outp cap_cmim w=22u l=22u                           ; 0.73 pF, 60 MHz with six load units
xr1p1 outp op1 vss rppd w=3u l=6.6u b=0
xr1p2 op1 op2 vss rppd w=3u l=6.6u b=0
xr1p3 op2 op3 vss rppd w=3u l=6.6u b=0
xr1p4 op3 op4 vss rppd w=3u l=6.6u b=0
xr1p5 op4 op5 vss rppd w=3u l=6.6u b=0
xr1p6 op5 vss vss rppd w=3u l=6.6u b=0
xc1n csd outn cap_cmim w=22u l=22u
xr1n1 outn on1 vss rppd w=3u l=6.6u b=0
xr1n2 on1 on2 vss rppd w=3u l=6.6u b=0
xr1n3 on2 on3 vss rppd w=3u l=6.6u b=0
xr1n4 on3 on4 vss rppd w=3u l=6.6u b=0
xr1n5 on4 on5 vss rppd w=3u l=6.6u b=0
xr1n6 on5 vss vss rppd w=3u l=6.6u b=0
.ends lna

* LG inverter balun: NMOS and AC-coupled PMOS current source with Rf feedback
.subckt balun in fb out vb_bal hg_enb vdd vss
xmn out in foot vss sg13_lv_nmos w=48u l=0.13u ng=12         ; 1.5 mA at gm/ID 9, self-biased through Rf
* In HG the NMOS gate sits on the CG input and its drain reaches it through Rf, so with a
* grounded source it sinks up to 0.17 mA of the CG current at ff and 85 C. The foot opens in HG
* alone, because in power-down the NMOS sets the level that rfin starts HG turn-on from.
xfoot foot hg_enb vss vss sg13_lv_nmos w=200u l=0.13u ng=20      ; 3 ohm in LG at tt (2.4 to 4.1 ohm), 3% of the loop gain
xmp out gate vdd vdd sg13_lv_pmos w=96u l=0.18u ng=15       ; 1.5 mA at gm/ID 7, five times the vb_bal replica
xrf out fb vss rppd w=4u l=1.27u b=0                         ; 100 ohm, Zin = Rf/2 at unity gain
* Input resistance and gain of the feedback inverter follow "Wideband Inductorless Minimal Area
* RF Front-End", Section II-A, Eqs. 1 and 2.

* GATE COUPLING
* The corner sits near 100 MHz, so the gate holds to vb_bal, and its PMOS current to the supply,
* through 20 MHz. The feed resistance counts the replica's 1/gm (about 480 ohm) and the switch.
xcc in gate cap_cmim w=30u l=30u                             ; 1.35 pF, 8x the PMOS gate
xrb gate feed vss rppd w=1u l=1.27u b=0                      ; 400 ohm, 1.1 kohm feed in all (script 370 ohm)
* The feed switch is on in LG only, where vb_bal sits a VSG below vdd. In HG both of its ends
* sit at vdd, so it opens, and rfin is not loaded by the feed resistance through Cc.
xsw feed vdd vb_bal vss sg13_lv_nmos w=20u l=0.13u ng=4      ; 190 to 230 ohm in LG
xhold gate vb_bal vss rppd w=0.5u l=96u b=0                  ; 50 kohm, holds the gate at vdd in HG
.ends balun

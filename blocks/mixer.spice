* Tail-less double-balanced Gilbert mixer with HG and LG input pairs on one switching quad
.subckt mixer rfp_hg rfn_hg rfp_lg rfn_lg lop lon ifp ifn vb_mhg vb_mlg vb_lo vdd vss

* HG INPUT COUPLING
* The LNA outputs carry about 0.15 V/V of common-mode supply ripple at 20 MHz, which the pair's
* mismatch turns differential, so this section sits well above the IF band.
xchp rfp_hg ghp cap_cmim w=18.3u l=18.3u                     ; 500 fF, second RC section near 160 MHz
xchn rfn_hg ghn cap_cmim w=18.3u l=18.3u
xrhp ghp vb_mhg vss rppd w=1u l=7.5u b=0                     ; 2 kohm
xrhn ghn vb_mhg vss rppd w=1u l=7.5u b=0

* LG INPUT COUPLING
* Two sections near 200 MHz, because the balun output carries about 0.2 V/V of supply ripple
* at 20 MHz that one section would pass to the LG pair.
xcl1p rfp_lg lg1p cap_cmim w=15.8u l=15.8u                   ; 375 fF, a light load on rfin in HG
xcl1n rfn_lg lg1n cap_cmim w=15.8u l=15.8u
xrl1p lg1p vb_mlg vss rppd w=1u l=7.5u b=0                   ; 2 kohm, 210 MHz
xrl1n lg1n vb_mlg vss rppd w=1u l=7.5u b=0
xcl2p lg1p glp cap_cmim w=12.9u l=12.9u                      ; 250 fF
xcl2n lg1n gln cap_cmim w=12.9u l=12.9u
xrl2p glp vb_mlg vss rppd w=1u l=11.5u b=0                  ; 3 kohm, 200 MHz with the gate
xrl2n gln vb_mlg vss rppd w=1u l=11.5u b=0

* GM PAIRS
* Each half is several instances, because the kit draws one length error per instance and
* that error, not the area term, sets the halves' current ratio at L=0.13u.
xmhp1 sp ghp vss vss sg13_lv_nmos w=6u l=0.13u ng=3            ; 15 fingers a half, at tt 1.16 mA at the LO crossing (gm/ID 7.6) and 1.4 mA with one switch on
xmhp2 sp ghp vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhp3 sp ghp vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhp4 sp ghp vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhp5 sp ghp vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhn1 sn ghn vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhn2 sn ghn vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhn3 sn ghn vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhn4 sn ghn vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmhn5 sn ghn vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xmlp1 sp glp vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2           ; 14 fingers a half at 0.18 um, 1.12 mA at the LO crossing at tt (gm/ID 7.9)
xmlp2 sp glp vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmlp3 sp glp vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmlp4 sp glp vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmlp5 sp glp vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmlp6 sp glp vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmlp7 sp glp vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmln1 sn gln vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmln2 sn gln vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmln3 sn gln vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmln4 sn gln vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmln5 sn gln vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmln6 sn gln vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2
xmln7 sn gln vss vss sg13_lv_nmos w=5.5u l=0.18u ng=2

* LO COUPLING
xcop lop glop cap_cmim w=25.8u l=25.8u                       ; 1 pF
xcon lon glon cap_cmim w=25.8u l=25.8u
xrop glop vb_lo vss rppd w=1u l=19u b=0                      ; 5 kohm, 5 ns settling of the LO coupling
xron glon vb_lo vss rppd w=1u l=19u b=0

* SWITCHING QUAD
xs1 ifp glop sp vss sg13_lv_nmos w=30u l=0.13u ng=10          ; 1.4 mA when on at tt
xs2 ifn glon sp vss sg13_lv_nmos w=30u l=0.13u ng=10
xs3 ifn glop sn vss sg13_lv_nmos w=30u l=0.13u ng=10
xs4 ifp glon sn vss sg13_lv_nmos w=30u l=0.13u ng=10

* BLEED
* PMOS sources carry about a quarter of the active pair's current past the loads, so the loads
* carry less than the pair and the IF level keeps its headroom at the pair current that the gain
* and, in LG, the start-up floor need. The references are single pair fingers on the pair gate
* lines, so the bleed follows the pair over the corners and is off with its mode.
* Each source has an rppd under it, four units against the diode's one, so its noise current at
* tt is that of an 860 ohm resistor, where the plain source matched 280 ohm beside the 420 ohm load.
xbl_hg bl_g vb_mhg vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; one HG pair finger
xbl_lg bl_g vb_mlg vss vss sg13_lv_nmos w=2.75u l=0.18u ng=1     ; one LG pair finger
xbl_dio bl_g bl_g bl_ds vdd sg13_lv_pmos w=24u l=0.5u ng=6        ; six units of 4u
xbl_rd vdd bl_ds vss rppd w=1u l=10u b=0                         ; 2.6 kohm degeneration unit
xbl_p ifp bl_g blp_s vdd sg13_lv_pmos w=96u l=0.5u ng=24          ; four times the diode
xbl_rp1 vdd blp_s vss rppd w=1u l=10u b=0                        ; four units, 0.22 V at tt
xbl_rp2 vdd blp_s vss rppd w=1u l=10u b=0
xbl_rp3 vdd blp_s vss rppd w=1u l=10u b=0
xbl_rp4 vdd blp_s vss rppd w=1u l=10u b=0
xbl_n ifn bl_g bln_s vdd sg13_lv_pmos w=96u l=0.5u ng=24
xbl_rn1 vdd bln_s vss rppd w=1u l=10u b=0
xbl_rn2 vdd bln_s vss rppd w=1u l=10u b=0
xbl_rn3 vdd bln_s vss rppd w=1u l=10u b=0
xbl_rn4 vdd bln_s vss rppd w=1u l=10u b=0
xbl_c bl_g vdd cap_cmim w=10u l=10u

* LOADS
xloadp vdd ifp vss rsil w=2u l=120u b=0                      ; 420 ohm, drop held near 0.5 V by the load-tracking bias
xloadn vdd ifn vss rsil w=2u l=120u b=0
.ends mixer

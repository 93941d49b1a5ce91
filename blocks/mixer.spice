* Tail-less double-balanced Gilbert mixer with HG and LG input pairs on one switching quad
.subckt mixer rfp_hg rfn_hg rfp_lg rfn_lg lop lon ifp ifn vb_mhg vb_mlg vb_lo vdd vss

* HG INPUT COUPLING
xchp rfp_hg ghp cap_cmim w=18.3u l=18.3u                     ; 500 fF, second RC section near 100 MHz
xchn rfn_hg ghn cap_cmim w=18.3u l=18.3u
xrhp ghp vb_mhg vss rppd w=1u l=11.3u b=0                    ; 3 kohm
xrhn ghn vb_mhg vss rppd w=1u l=11.3u b=0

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
xmhp sp ghp vss vss sg13_lv_nmos w=20u l=0.13u ng=10         ; 1.1 mA at gm/ID 7, I/gm 0.142 V simulated
xmhn sn ghn vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xmlp sp glp vss vss sg13_lv_nmos w=38.5u l=0.18u ng=14        ; 1.4 mA at gm/ID 7; 14 fingers at 0.18 um so that its output conductance matches and the held-LO current clears 80% of budget at 1.08 V
xmln sn gln vss vss sg13_lv_nmos w=38.5u l=0.18u ng=14

* LO COUPLING
xcop lop glop cap_cmim w=25.8u l=25.8u                       ; 1 pF
xcon lon glon cap_cmim w=25.8u l=25.8u
xrop glop vb_lo vss rppd w=1u l=19u b=0                      ; 5 kohm, 5 ns settling of the LO coupling
xron glon vb_lo vss rppd w=1u l=19u b=0

* SWITCHING QUAD
xs1 ifp glop sp vss sg13_lv_nmos w=30u l=0.13u ng=10          ; 1.1 mA at gm/ID 8 when on
xs2 ifn glon sp vss sg13_lv_nmos w=30u l=0.13u ng=10
xs3 ifn glop sn vss sg13_lv_nmos w=30u l=0.13u ng=10
xs4 ifp glon sn vss sg13_lv_nmos w=30u l=0.13u ng=10

* LOADS
xloadp vdd ifp vss rsil w=2u l=120u b=0                      ; 420 ohm, 0.46 V drop, 0.57 V at wcs and 85 C
xloadn vdd ifn vss rsil w=2u l=120u b=0
.ends mixer

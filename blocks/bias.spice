* Mirror bias: reference diode on iref, replicas of each biased device, mode switches
.subckt bias iref hg_en hg_enb lg_en lg_enb vb_cg vb_fb vb_cs vb_bal vb_mhg vb_mlg vb_lo vdd vss

* REFERENCE
* The iref diode is never switched, so the bench source always has a DC path.
xref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1          ; 50 uA at gm/ID 7, long for matching
xon_hg iref hg_en nmir vss sg13_lv_nmos w=2u l=0.13u         ; passes the diode gate in HG
xon_lg iref lg_en nmir vss sg13_lv_nmos w=2u l=0.13u         ; and in LG
xoff_hg nmir hg_enb noff vss sg13_lv_nmos w=1u l=0.13u       ; off-rail pull only with both modes off
xoff_lg noff lg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xcn nmir vss cap_cmim w=10u l=10u                            ; 150 fF mirror-gate filter

* PMOS MASTER
xmn0 master_x nmir vss vss sg13_lv_nmos w=4.7u l=1u ng=1     ; copies iref into the PMOS diode, widened for the cascode drop
xmn0_cas pmir nmir master_x vss sg13_lv_nmos w=32u l=1u ng=4 ; self-cascode, holds the copy as vdd moves
xmp0 pmir pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2          ; 50 uA at gm/ID 7, unit for every PMOS mirror
xpu_hg pmir hg_en pu vdd sg13_lv_pmos w=1u l=0.13u           ; pulls pmir to vdd only with both modes off
xpu_lg pu lg_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcp pmir vdd cap_cmim w=10u l=10u

* LNA LINES
* The CG replica has a source resistor, so its source sits at the input node level (0.3 V).
* Rp and this resistor are both rppd, so the Rp current holds over the resistor corners.
* At 1.08 V the CG mirror is near triode and its current follows vdd, which put up to 0.43 V/V
* on vb_cg. The CG and FB lines are therefore fed from their replicas through 50 kohm, so the
* ripple is gone above 2 MHz.
xlna_cg_mir lna_cg_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2    ; 50 uA, one PMOS unit
xlna_cg_sw lna_cg_ref hg_enb lna_cg_sw vdd sg13_lv_pmos w=16u l=0.13u ; opens the replica outside HG, 15 mV drop
xlna_cg_rep lna_cg_ref lna_cg_ref lna_cg_src vss sg13_lv_nmos w=3.6u l=0.26u ng=1 ; CG at 1:20
xlna_cg_rs lna_cg_src vss vss rppd w=0.5u l=11.3u b=0              ; 6 kohm, 0.3 V at 50 uA
xlna_cg_rf lna_cg_ref vb_cg vss rppd w=0.5u l=95u b=0              ; 50 kohm, 1.5 MHz with the CG gate ground
xlna_cg_off vb_cg hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xlna_cg_c vb_cg vss cap_cmim w=20u l=20u

xlna_fb_mir lna_fb_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2    ; 50 uA, one PMOS unit
xlna_fb_sw lna_fb_ref hg_enb lna_fb_sw vdd sg13_lv_pmos w=4u l=0.13u
xlna_fb_rep lna_fb_ref lna_fb_ref vss vss sg13_lv_nmos w=1.14u l=0.18u ng=1 ; one finger of FB, 1:6 gives 0.25 mA at 0.3 V
xlna_fb_rf lna_fb_ref vb_fb vss rppd w=0.5u l=95u b=0              ; 50 kohm, 1.6 MHz
xlna_fb_off vb_fb hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xlna_fb_c vb_fb vss cap_cmim w=36u l=36u                           ; 1.9 pF, AC ground for the FB gate resistors above 10 MHz

xlna_cs_mir1 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2   ; 450 uA, nine PMOS units
xlna_cs_mir2 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_mir3 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_mir4 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_mir5 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_mir6 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_mir7 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_mir8 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_mir9 lna_cs_sw pmir vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xlna_cs_sw vb_cs hg_enb lna_cs_sw vdd sg13_lv_pmos w=32u l=0.13u ng=4
xlna_cs_rep vb_cs vb_cs vss vss sg13_lv_nmos w=12u l=0.13u ng=2    ; two whole CS fingers (1:13), so the CS current spreads no more than the CG current
xlna_cs_off vb_cs hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xlna_cs_c vb_cs vss cap_cmim w=20u l=20u

* MIXER LINES
* Each pair replica sits under a long self-cascode, so it runs near the pair's drain voltage
* (0.35 to 0.45 V). A plain diode runs 0.3 V higher and the L=0.13u pair then carries 20% less.
xmix_hg_mir mix_hg_sw pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=4     ; 100 uA, two PMOS units
xmix_hg_sw mix_hg_ref hg_enb mix_hg_sw vdd sg13_lv_pmos w=16u l=0.13u   ; opens the replica outside HG, 30 mV drop
xmix_hg_cas mix_hg_ref mix_hg_ref mix_hg_x vss sg13_lv_nmos w=32u l=1u ng=4  ; 0.38 V at gm/ID 13
xmix_hg_rep mix_hg_x mix_hg_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; one finger of the HG pair (1:10)
xmix_hg_rf mix_hg_ref vb_mhg vss rppd w=0.5u l=95u b=0                ; 50 kohm, 1.7 MHz with the line capacitor
xmix_hg_off vb_mhg hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xmix_hg_c vb_mhg vss cap_cmim w=36u l=36u                           ; 1.9 pF

xmix_lg_mir mix_lg_sw pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=4     ; 100 uA, two PMOS units
xmix_lg_sw mix_lg_ref lg_enb mix_lg_sw vdd sg13_lv_pmos w=16u l=0.13u   ; opens the replica outside LG, 30 mV drop
xmix_lg_cas mix_lg_ref mix_lg_ref mix_lg_x vss sg13_lv_nmos w=32u l=1u ng=4  ; 0.38 V at gm/ID 13
xmix_lg_rep mix_lg_x mix_lg_ref vss vss sg13_lv_nmos w=2.75u l=0.18u ng=1  ; one finger of the LG pair (1:14)
xmix_lg_rf mix_lg_ref vb_mlg vss rppd w=0.5u l=95u b=0                ; 50 kohm, 1.7 MHz with the line capacitor
xmix_lg_off vb_mlg lg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xmix_lg_c vb_mlg vss cap_cmim w=36u l=36u                           ; 1.9 pF

* vb_lo sits one switch Vgs above a resistor copy of the pair drain at the LO crossing. The rsil
* load over an rppd foot makes that drain level follow vdd and the rsil drop at half slope, so the
* switch gates follow the IF level while the pairs keep their headroom.
xmix_lo_on1 mix_lo_top hg_enb vdd vdd sg13_lv_pmos w=4u l=0.13u    ; stack on in either mode
xmix_lo_on2 mix_lo_top lg_enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmix_lo_load mix_lo_top vb_lo vss rsil w=0.5u l=280u b=0            ; 3.8 kohm, 100 uA
xmix_lo_sw vb_lo vb_lo mix_lo_foot vss sg13_lv_nmos w=6u l=0.13u ng=2 ; switch density at the crossing
xmix_lo_foot mix_lo_foot mix_lo_gnd vss rppd w=1u l=12u b=0         ; 3.2 kohm
xmix_lo_off1 mix_lo_gnd hg_en vss vss sg13_lv_nmos w=8u l=0.13u      ; opens the foot with both modes off
xmix_lo_off2 mix_lo_gnd lg_en vss vss sg13_lv_nmos w=8u l=0.13u
xmix_lo_c vb_lo vss cap_cmim w=30u l=30u

* Park divider, 6 uA, holds vb_lo near vdd/2 with both modes off because the LO may keep running
xmix_lo_park_hi vdd vb_lo vss rppd w=0.5u l=190u b=0                ; 100 kohm
xmix_lo_park_lo vb_lo vss vss rppd w=0.5u l=190u b=0

* BALUN LINE
* The balun's gate coupling current returns through vb_bal, so the replica's 1/gm sets how far the
* PMOS gate rides with supply ripple at 20 MHz. The line runs at 300 uA to keep that near 480 ohm.
xbal_mir bal_sw nmir vss vss sg13_lv_nmos w=24u l=1u ng=6    ; 300 uA, six reference units
xbal_sw vb_bal lg_en bal_sw vss sg13_lv_nmos w=24u l=0.13u ng=6 ; opens the replica outside LG, wide for ss_cold headroom
xbal_rep vb_bal vb_bal vdd vdd sg13_lv_pmos w=19.2u l=0.18u ng=3 ; three fingers of the balun PMOS (1:5)
xbal_pu vb_bal lg_en vdd vdd sg13_lv_pmos w=1u l=0.13u        ; parks vb_bal at vdd outside LG
xbal_cd vb_bal vdd cap_cmim w=10u l=10u                      ; 150 fF to vdd

.ends bias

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
* The CG replica's source sits on a divider from vdd, so the input node follows 0.2 of the supply
* and holds over the resistor corners. A copy of the CG on vb_cg over a 6 kohm rppd then carries
* that level over an rppd, so the LNA master current falls with the supply and with the rppd
* corner, and the CG and CS load drops keep the CG drain headroom at 1.08 V with wcs resistors.
* The CG and FB lines are fed from their replicas through 50 kohm, which keeps mirror ripple off
* them above 2 MHz. The divider still puts 27% of the supply ripple on vb_cg at 1 MHz and 6.1% at
* 20 MHz (tt), and that share is kept on purpose. It moves the input node and both LNA drains so
* that the outputs ripple alike, and about 4 dB of the nominal rejection rests on it: with a
* ripple-free divider the schematic gives 39.8 dB at tt against 43.6 dB.
xlna_cg_mir lna_cg_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5    ; one PMOS unit, 60 uA at tt
xlna_cg_sw lna_cg_ref hg_enb lna_cg_sw vdd sg13_lv_pmos w=16u l=0.13u ; opens the replica outside HG, 15 mV drop
xlna_cg_rep lna_cg_ref lna_cg_ref lna_cg_src vss sg13_lv_nmos w=3.6u l=0.26u ng=1 ; one 3.6 um finger against the CG device's 84 um
xlna_div_sw lna_div hg_enb vdd vdd sg13_lv_pmos w=8u l=0.13u   ; opens the divider outside HG
xlna_div_hi lna_div lna_cg_src vss rppd w=0.5u l=22.8u b=0
xlna_div_lo lna_cg_src vss vss rppd w=1u l=9u b=0
xlna_cg_rf lna_cg_ref vb_cg vss rppd w=0.5u l=95u b=0              ; 50 kohm, 1.5 MHz with the CG gate ground
xlna_cg_off vb_cg hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xlna_cg_c vb_cg vss cap_cmim w=20u l=20u

* LNA MASTER
xlna_in_rep pmir_lna vb_cg lna_in_src vss sg13_lv_nmos w=7.2u l=0.26u ng=2 ; copy of the CG replica
xlna_in_rs lna_in_src vss vss rppd w=0.5u l=11.4u b=0                 ; sets the LNA master, HG 8% over the turn-on floor at ss_hot_highr
* The units are 40 um wide, so their VSG leaves the copy above 30 mV over its saturation voltage
* at 1.08 V. At 16 um the copy sat in triode and the HG current hung on the supply.
xlna_mp pmir_lna pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5     ; master of the FB and CS units
xlna_pu pmir_lna hg_en vdd vdd sg13_lv_pmos w=1u l=0.13u           ; parks pmir_lna at vdd outside HG
xlna_mc pmir_lna vdd cap_cmim w=10u l=10u

* LNA START-UP
* The master and the CG replica feed each other, and with no current in either they stay off,
* because vb_cg is held at vss outside HG. The kick on pmir_lna holds until vb_cg passes a
* threshold. Its pull-up runs from vdd, not from hg_en, because 12 uA drawn from the decoder
* output moved the Rp switch gate and cost 0.4 dB of supply rejection at ss_cold.
xlna_start pmir_lna lna_start vss vss sg13_lv_nmos w=1u l=1u        ; kick near the master current
xlna_start_sense lna_start vb_cg vss vss sg13_lv_nmos w=1u l=0.13u   ; releases the kick once vb_cg is up
xlna_start_pu lna_start hg_enb vdd vdd sg13_lv_pmos w=0.5u l=5u     ; 2 to 5.5 uA in HG, against the sense device
xlna_start_off lna_start hg_enb vss vss sg13_lv_nmos w=1u l=0.13u    ; holds the kick off outside HG

xlna_fb_mir lna_fb_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ; one PMOS unit
xlna_fb_sw lna_fb_ref hg_enb lna_fb_sw vdd sg13_lv_pmos w=4u l=0.13u
xlna_fb_rep lna_fb_ref lna_fb_ref vss vss sg13_lv_nmos w=1.14u l=0.18u ng=1 ; one finger of FB, 1:6 gives 0.31 mA at tt
xlna_fb_rf lna_fb_ref vb_fb vss rppd w=0.5u l=95u b=0              ; 50 kohm, 1.6 MHz
xlna_fb_off vb_fb hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xlna_fb_c vb_fb vss cap_cmim w=36u l=36u                           ; 1.9 pF, AC ground for the FB gate resistors above 10 MHz

xlna_cs_mir1 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5 ; nine PMOS units, 0.54 mA at tt
xlna_cs_mir2 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_mir3 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_mir4 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_mir5 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_mir6 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_mir7 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_mir8 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_mir9 lna_cs_sw pmir_lna vdd vdd sg13_lv_pmos w=40u l=1u ng=5
xlna_cs_sw vb_cs hg_enb lna_cs_sw vdd sg13_lv_pmos w=32u l=0.13u ng=4
xlna_cs_rep vb_cs vb_cs vss vss sg13_lv_nmos w=12u l=0.13u ng=2    ; two whole CS fingers (1:14), so the CS current spreads no more than the CG current
xlna_cs_off vb_cs hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xlna_cs_c vb_cs vss cap_cmim w=20u l=20u

* MIXER LINES
* The pair currents follow 1/rsil, so the IF drop of every load stays near 0.5 V over the rsil
* corners and temperature instead of moving with them. The reference puts a PMOS unit's current
* across an rppd, copies that voltage onto an rsil through a follower at the diode's current
* density, and the rsil current feeds both replica lines. The follower lands 1 to 13% low over the
* corners (6% at tt, 13% at ss_cold), so the pair current carries that tilt on top of 1/rsil.
* Every mirror whose drain is quiet while
* its source rides vdd is long or self-cascoded, because at L=1u each such stage passed 13%
* of the supply ripple into its current and the stages added up on vb_mhg.
xmix_rt_mir mix_rt_mc pmir vdd vdd sg13_lv_pmos w=32u l=1u ng=4    ; 50 uA, two units in series with the next
xmix_rt_mc mix_rt_g pmir mix_rt_mc vdd sg13_lv_pmos w=32u l=1u ng=4 ; self-cascode, the pair equals one unit
xmix_rt_dio mix_rt_g mix_rt_g mix_rt_p vss sg13_lv_nmos w=16u l=2u ng=4  ; weak inversion, long for matching
xmix_rt_rp mix_rt_p vss vss rppd w=1u l=12.5u b=0                 ; 3.3 kohm, 0.17 V
xmix_rt_fol mix_rt_d mix_rt_g mix_rt_s vss sg13_lv_nmos w=24u l=2u ng=6 ; diode density at 80 uA
xmix_rt_rs mix_rt_s vss vss rsil w=0.5u l=135u b=0                ; 1.9 kohm, 80 uA
xmix_rt_pd mix_rt_d mix_rt_d vdd vdd sg13_lv_pmos w=64u l=2u ng=8 ; master of the replica lines
xmix_rt_c mix_rt_d vdd cap_cmim w=10u l=10u

* Each pair replica sits under a long self-cascode, so it runs near the pair's drain voltage
* (0.35 to 0.45 V). A plain diode runs 0.3 V higher and the L=0.13u pair then carries 20% less.
* The line capacitors are twice the old 1.9 pF behind half the resistance, so the time constant
* holds and the line is a firmer AC ground for the 3 kohm gate resistors at 20 MHz.
xmix_hg_mir mix_hg_sw mix_rt_d vdd vdd sg13_lv_pmos w=64u l=2u ng=8 ; 80 uA, as the master
xmix_hg_sw mix_hg_ref hg_enb mix_hg_sw vdd sg13_lv_pmos w=16u l=0.13u   ; opens the replica outside HG, 30 mV drop
xmix_hg_cas mix_hg_ref mix_hg_ref mix_hg_x vss sg13_lv_nmos w=32u l=1u ng=4  ; 0.38 V at gm/ID 13
xmix_hg_rep mix_hg_x mix_hg_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; one finger of the HG pair (1:15)
xmix_hg_rf mix_hg_ref vb_mhg vss rppd w=0.5u l=47.5u b=0              ; 25 kohm, 1.7 MHz with the line capacitor
xmix_hg_off vb_mhg hg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xmix_hg_c vb_mhg vss cap_cmim w=51u l=51u                           ; 3.8 pF

xmix_lg_mir mix_lg_sw mix_rt_d vdd vdd sg13_lv_pmos w=64u l=2u ng=8 ; 80 uA, as the master
xmix_lg_sw mix_lg_ref lg_enb mix_lg_sw vdd sg13_lv_pmos w=16u l=0.13u   ; opens the replica outside LG, 30 mV drop
xmix_lg_cas mix_lg_ref mix_lg_ref mix_lg_x vss sg13_lv_nmos w=32u l=1u ng=4  ; 0.38 V at gm/ID 13
xmix_lg_rep mix_lg_x mix_lg_ref vss vss sg13_lv_nmos w=2.75u l=0.18u ng=1  ; one finger of the LG pair (1:14)
xmix_lg_rf mix_lg_ref vb_mlg vss rppd w=0.5u l=47.5u b=0              ; 25 kohm, 1.7 MHz with the line capacitor
xmix_lg_off vb_mlg lg_enb vss vss sg13_lv_nmos w=1u l=0.13u
xmix_lg_c vb_mlg vss cap_cmim w=51u l=51u                           ; 3.8 pF

* vb_lo sits one switch Vgs above a resistor copy of the pair drain at the LO crossing. The rsil
* load over an rppd foot makes that drain level follow vdd and the rsil drop at half slope, so the
* switch gates follow the IF level while the pairs keep their headroom.
* Each mode has its own foot. In HG the short foot puts vb_lo about 90 mV lower, so the on
* switches of a held LO state sit nearer saturation and pass less of the IF ripple to the pair
* drains, where pair mismatch turned it differential. LG keeps the long foot, because its pair
* current with the LO held would otherwise fall under the start-up floor at ss_hot_highr.
xmix_lo_on1 mix_lo_top hg_enb vdd vdd sg13_lv_pmos w=4u l=0.13u    ; stack on in either mode
xmix_lo_on2 mix_lo_top lg_enb vdd vdd sg13_lv_pmos w=4u l=0.13u
xmix_lo_load mix_lo_top vb_lo vss rsil w=0.5u l=280u b=0            ; 3.8 kohm, 100 uA
xmix_lo_sw vb_lo vb_lo mix_lo_foot vss sg13_lv_nmos w=6u l=0.13u ng=2 ; switch density at the crossing
xmix_lo_foot_hg mix_lo_foot mix_lo_ghg vss rppd w=1u l=4u b=0       ; 1.1 kohm
xmix_lo_foot_lg mix_lo_foot mix_lo_glg vss rppd w=1u l=12u b=0      ; 3.2 kohm
xmix_lo_off1 mix_lo_ghg hg_en vss vss sg13_lv_nmos w=8u l=0.13u      ; opens the feet with both modes off
xmix_lo_off2 mix_lo_glg lg_en vss vss sg13_lv_nmos w=8u l=0.13u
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

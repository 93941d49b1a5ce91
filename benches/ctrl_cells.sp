* Mode decoder of kit cells stepped through the four input states
* meas.logic places the model header and the cell netlist under the title line.

.param period=10n edge=100p

* SUPPLY AND PINS
* States: power-down, power-down with hg high, HG, LG, power-down again. One pin moves at a time.
vdd vdd 0 {vdd}
vhg hg_drive 0 pwl(0 0 {period} 0 {period+edge} {vdd} {3*period} {vdd} {3*period+edge} 0)
ven en_drive 0 pwl(0 0 {2*period} 0 {2*period+edge} {vdd} {4*period} {vdd} {4*period+edge} 0)
rhg hg_drive hg 1k
ren en_drive en 1k

xdut hg en hg_en hg_enb lg_en lg_enb vdd 0 ctrl

* LOADS
* Gate sizes of the bias, LNA and balun switches that each line drives. Their drains and sources
* sit on the source rail here, so the Miller part of the load is left out.
.subckt load_hg_en line vdd vss
xon_hg vss line vss vss sg13_lv_nmos w=2u l=0.13u
xpu_hg vdd line vdd vdd sg13_lv_pmos w=1u l=0.13u
xmix_lo_off1 vss line vss vss sg13_lv_nmos w=8u l=0.13u
xrpsw vss line vss vss sg13_lv_nmos w=20u l=0.13u ng=4
cwire line vss 10f
.ends load_hg_en

.subckt load_hg_enb line vdd vss
xoff_hg vss line vss vss sg13_lv_nmos w=1u l=0.13u
xlna_cg_sw vdd line vdd vdd sg13_lv_pmos w=16u l=0.13u
xlna_cg_off vss line vss vss sg13_lv_nmos w=1u l=0.13u
xlna_fb_sw vdd line vdd vdd sg13_lv_pmos w=4u l=0.13u
xlna_fb_off vss line vss vss sg13_lv_nmos w=1u l=0.13u
xlna_cs_sw vdd line vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xlna_cs_off vss line vss vss sg13_lv_nmos w=1u l=0.13u
xmix_hg_sw vdd line vdd vdd sg13_lv_pmos w=16u l=0.13u
xmix_hg_off vss line vss vss sg13_lv_nmos w=1u l=0.13u
xmix_lo_on1 vdd line vdd vdd sg13_lv_pmos w=4u l=0.13u
xfoot vss line vss vss sg13_lv_nmos w=200u l=0.13u ng=20
cwire line vss 10f
.ends load_hg_enb

.subckt load_lg_en line vdd vss
xon_lg vss line vss vss sg13_lv_nmos w=2u l=0.13u
xpu_lg vdd line vdd vdd sg13_lv_pmos w=1u l=0.13u
xmix_lo_off2 vss line vss vss sg13_lv_nmos w=8u l=0.13u
xbal_sw vss line vss vss sg13_lv_nmos w=24u l=0.13u ng=6
xbal_pu vdd line vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire line vss 10f
.ends load_lg_en

.subckt load_lg_enb line vdd vss
xoff_lg vss line vss vss sg13_lv_nmos w=1u l=0.13u
xmix_lg_sw vdd line vdd vdd sg13_lv_pmos w=16u l=0.13u
xmix_lg_off vss line vss vss sg13_lv_nmos w=1u l=0.13u
xmix_lo_on2 vdd line vdd vdd sg13_lv_pmos w=4u l=0.13u
cwire line vss 10f
.ends load_lg_enb

xload_hg_en hg_en vdd 0 load_hg_en
xload_hg_enb hg_enb vdd 0 load_hg_enb
xload_lg_en lg_en vdd 0 load_lg_en
xload_lg_enb lg_enb vdd 0 load_lg_enb

* SAMPLES
* Each state is read 1 ns before the next pin moves.
.meas tran s1_hg find v(hg) at={1*period-1n}
.meas tran s1_en find v(en) at={1*period-1n}
.meas tran s1_hg_en find v(hg_en) at={1*period-1n}
.meas tran s1_hg_enb find v(hg_enb) at={1*period-1n}
.meas tran s1_lg_en find v(lg_en) at={1*period-1n}
.meas tran s1_lg_enb find v(lg_enb) at={1*period-1n}
.meas tran s2_hg find v(hg) at={2*period-1n}
.meas tran s2_en find v(en) at={2*period-1n}
.meas tran s2_hg_en find v(hg_en) at={2*period-1n}
.meas tran s2_hg_enb find v(hg_enb) at={2*period-1n}
.meas tran s2_lg_en find v(lg_en) at={2*period-1n}
.meas tran s2_lg_enb find v(lg_enb) at={2*period-1n}
.meas tran s3_hg find v(hg) at={3*period-1n}
.meas tran s3_en find v(en) at={3*period-1n}
.meas tran s3_hg_en find v(hg_en) at={3*period-1n}
.meas tran s3_hg_enb find v(hg_enb) at={3*period-1n}
.meas tran s3_lg_en find v(lg_en) at={3*period-1n}
.meas tran s3_lg_enb find v(lg_enb) at={3*period-1n}
.meas tran s4_hg find v(hg) at={4*period-1n}
.meas tran s4_en find v(en) at={4*period-1n}
.meas tran s4_hg_en find v(hg_en) at={4*period-1n}
.meas tran s4_hg_enb find v(hg_enb) at={4*period-1n}
.meas tran s4_lg_en find v(lg_en) at={4*period-1n}
.meas tran s4_lg_enb find v(lg_enb) at={4*period-1n}
.meas tran s5_hg find v(hg) at={5*period-1n}
.meas tran s5_en find v(en) at={5*period-1n}
.meas tran s5_hg_en find v(hg_en) at={5*period-1n}
.meas tran s5_hg_enb find v(hg_enb) at={5*period-1n}
.meas tran s5_lg_en find v(lg_en) at={5*period-1n}
.meas tran s5_lg_enb find v(lg_enb) at={5*period-1n}

.control
set num_threads=1
tran 10p 50n 0 10p
* In batch mode ngspice runs the transient a second time after the control block and prints
* every measure twice, so the block quits here.
quit
.endc

.end

* Orobal receive front-end
.subckt orobal rfin lop lon ifp ifn hg en iref vdd vss
xctrl hg en hg_en hg_enb lg_en lg_enb vdd vss ctrl
xbias iref hg_en hg_enb lg_en lg_enb vb_cg vb_fb vb_cs vb_bal vb_mhg vb_mlg vb_lo vdd vss bias
xlna rfin rfin lna_outp lna_outn vb_cg vb_fb vb_cs hg_en vdd vss lna
xbalun rfin rfin bout vb_bal hg_enb vdd vss balun
xmixer lna_outp lna_outn rfin bout lop lon ifp ifn vb_mhg vb_mlg vb_lo vdd vss mixer

* ESTIMATED WIRE LOADS
* Routes of 100 to 300 um on Metal3 to Metal5 at about 0.1 fF/um
cw_rfin rfin vss 30f
cw_outp lna_outp vss 15f
cw_outn lna_outn vss 15f
cw_bout bout vss 15f
cw_lop lop vss 20f
cw_lon lon vss 20f
cw_ifp ifp vss 10f
cw_ifn ifn vss 10f
cw_cg vb_cg vss 10f
cw_fb vb_fb vss 10f
cw_cs vb_cs vss 10f
cw_bal vb_bal vss 10f
cw_mhg vb_mhg vss 10f
cw_mlg vb_mlg vss 10f
cw_lo vb_lo vss 10f
.ends orobal

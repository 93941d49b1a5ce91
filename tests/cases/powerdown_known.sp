Power-down post-processing case: known device voltages, rail excursions and supply currents
* In hg the gate g swings 0.8 +- 0.5 V at 2.4 GHz, so xdut.xmixer.xsw sees 1.3 V from gate to
* bulk and g rises 100 mV above vdd. In lg g swings 0.7 +- 0.4 V and node sub sits 150 mV below
* vss, so xdut.xpull sees 1.35 V. In pd g swings 0.6 +- 0.45 V and the largest voltage is vdd.
* The bulk junctions are forward biased by 100 mV in hg (drain of xpd on g, above its vdd well) and
* by 150 mV in lg (source of xtap on sub, below vss).
* A 0.5 V bump on g that decays in 0.3 ns must fall in the skipped start.
* The supply draws 50 uA through rbias, plus 1 mA at 2.4 GHz that averages out over whole
* periods. In the turn-on runs the current rises as 1 - exp(-t/tau) to 10 mA in hg (200 ns)
* and 4 mA in lg (100 ns), on top of rbias. With stuck=1 it stops 10% short.
.param run=0 hg_swing=0.5 turnon=0 start=0 lgmode=0 stuck=0 ion_hg=10m
.param gate_bias={run == 0 ? 0.8 : (run == 1 ? 0.7 : 0.6)}
.param gate_swing={run == 0 ? hg_swing : (run == 1 ? 0.4 : 0.45)}
.param dip={run == 1 ? 0.15 : 0}
.param ion={lgmode == 1 ? 4m : ion_hg} tau={lgmode == 1 ? 100n : 200n}
.param ring={1m*(1 - turnon)} on_amplitude={turnon*ion*(1 - 0.1*stuck*(1 - start))} on_decay={1 - start}

vdd vdd 0 1.2
rbias vdd 0 24k
bring vdd 0 i = {ring}*sin(2*3.14159265358979*2.4e9*time + 0.7)
bon vdd 0 i = {on_amplitude}*(1 - {on_decay}*exp(-time/{tau}))
ven en 0 pwl(0 {1.2*start} 100p 1.2)
vlop lop 0 0.5
xdut lop en vdd 0 orobal

.subckt orobal lop en vdd vss
bgate g vss v = {gate_bias} + {gate_swing}*sin(2*3.14159265358979*2.4e9*time) + 0.5*exp(-time/0.3n)
xmixer g vdd vss quad
xpull vdd sub vss rppd w=1u l=10u
bsub sub vss v = {-dip}
xc lop g cap_cmim w=10u l=10u
xtap vss vss sub vss sg13_lv_nmos
xpd g vdd vdd vdd sg13_lv_pmos
.ends orobal

.subckt quad g vdd vss
vsource s vss 0.3
xsw vdd g s vss sg13_lv_nmos w=1u
+ l=0.13u
.ends quad

* Stand-ins for the kit devices, which the post takes as leaves by name. They draw 3 nA.
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
rds d s 1g
rgs g s 1g
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b
rds d s 1g
.ends sg13_lv_pmos
.subckt rppd 1 2 bn w=1u l=1u
r1 1 2 1g
.ends rppd
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus 1p
.ends cap_cmim

.control
set num_threads=1
tran 1p 8.5n 0 4p
write hg.raw
alterparam run=1
reset
tran 1p 8.5n 0 4p
write lg.raw
alterparam run=2
reset
tran 1p 8.5n 0 4p
write pd.raw

alterparam turnon=1
alterparam start=0
reset
tran 1n 2u 0 1n
write on_hg.raw i(vdd) v(en)
alterparam start=1
reset
tran 1n 2u 0 1n
write ref_hg.raw i(vdd) v(en)
alterparam lgmode=1
alterparam start=0
reset
tran 1n 2u 0 1n
write on_lg.raw i(vdd) v(en)
alterparam start=1
reset
tran 1n 2u 0 1n
write ref_lg.raw i(vdd) v(en)
.endc
.end

Orobal power-down current, device voltages and rails with the LO running, and turn-on
.include blocks/orobal.spice

.param hgmode=1 en_start=1 en_end=1 lo_run=1

* SUPPLY AND STATIC PINS
* en steps at t = 0 when en_start and en_end differ, so a turn-on run starts from the
* power-down operating point.
vdd vdd 0 {vdd}
iref vdd iref 50u
vhg hg_drive 0 {hgmode*vdd}
rhg hg_drive hg 1k
ven en_drive 0 pwl(0 {en_start*vdd} 100p {en_end*vdd})
ren en_drive en 1k

* RF SOURCE AT REST
vrf rf_emf 0 dc 0
rrf rf_emf rf_src 50
cblock rf_src rf_board 1n
lpad rf_board rf_wire 1.5n
rpad rf_wire rfin 1.13
cpad rfin 0 300f

* LO, 2.4 GHZ SQUARE FROM 50 OHM PER PIN
* Both pins start at 0.5 V, the mean of the running LO, so the operating point charges the LO
* couplings to their running level. The first plateau is half as long as the others, so the
* charge that the LO puts on each coupling averages to zero from the first period on, and the
* pwl repeats from the first falling edge. With lo_run=0 the pins are held at 1 V and 0 V, as in
* the startup bench, and the time axis is stretched past the run so the held pwl sets no
* breakpoints.
.param lo_period={1/2.4g} lo_edge=35p
.param lo_stretch={1 + 1e6*(1 - lo_run)}
.param lop_low={1 - lo_run} lop_mid={1 - 0.5*lo_run}
.param lon_high={lo_run} lon_mid={0.5*lo_run}
.param lo_t1={0.5*lo_edge*lo_stretch} lo_t2={(0.25*lo_period - 0.5*lo_edge)*lo_stretch}
.param lo_t3={0.25*lo_period*lo_stretch} lo_t4={(0.25*lo_period + 0.5*lo_edge)*lo_stretch}
.param lo_t5={(0.75*lo_period - 0.5*lo_edge)*lo_stretch} lo_t6={(0.75*lo_period + 0.5*lo_edge)*lo_stretch}
.param lo_t7={(1.25*lo_period - 0.5*lo_edge)*lo_stretch} lo_t8={1.25*lo_period*lo_stretch}
vlop lop_drive 0 pwl(0 {lop_mid} {lo_t1} 1 {lo_t2} 1 {lo_t3} {lop_mid} {lo_t4} {lop_low}
+ {lo_t5} {lop_low} {lo_t6} 1 {lo_t7} 1 {lo_t8} {lop_mid}) r={lo_t3}
rlop lop_drive lop 50
vlon lon_drive 0 pwl(0 {lon_mid} {lo_t1} 0 {lo_t2} 0 {lo_t3} {lon_mid} {lo_t4} {lon_high}
+ {lo_t5} {lon_high} {lo_t6} 0 {lo_t7} 0 {lo_t8} {lon_mid}) r={lo_t3}
rlon lon_drive lon 50

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
option noinit
save all

* LO RUNNING, HG, LG, POWER-DOWN
* 8.5 ns each, of which the post skips 3 ns and judges the 13 whole LO periods after it. The
* couplings start at their running level, and the switch gates drift down by a few mV more
* after 3 ns, which stays in the figures as margin. The post reads every device of the
* simulated netlist, and the rows hold the largest voltage across any two terminals to the
* sg13_lv rating, VGS at most 1.65 V at 125 C ("SG13G2 Process Specification", Rev. 1.2,
* Sections 2.1 NMOS and 2.2 PMOS).
echo "lo running: 2.4 GHz from t = 0, operating point at the 0.5 V LO mean, first 3 ns skipped"
alterparam hgmode=1
alterparam en_start=1
alterparam en_end=1
alterparam lo_run=1
reset
tran 1p 8.5n 0 4p
write hg.raw
destroy all

alterparam hgmode=0
reset
tran 1p 8.5n 0 4p
write lg.raw
destroy all

alterparam en_start=0
alterparam en_end=0
reset
tran 1p 8.5n 0 4p
write pd.raw
destroy all

* TURN-ON, LO HELD
* Running the LO for microseconds costs about 0.4 s of CPU per ns, so both turn-on runs hold
* the LO pins at 1 V and 0 V. Each is judged against a run that starts enabled.
echo "turn-on: lo held at dc (lop 1 V, lon 0 V), en raised at t = 0, 6 us"
delete all
save i(vdd) v(en)
alterparam lo_run=0
alterparam hgmode=1
alterparam en_start=0
alterparam en_end=1
reset
tran 1n 6u 0 5n
write on_hg.raw i(vdd) v(en)
destroy all
alterparam en_start=1
reset
tran 1n 6u 0 5n
write ref_hg.raw i(vdd) v(en)
destroy all

alterparam hgmode=0
alterparam en_start=0
reset
tran 1n 6u 0 5n
write on_lg.raw i(vdd) v(en)
destroy all
alterparam en_start=1
reset
tran 1n 6u 0 5n
write ref_lg.raw i(vdd) v(en)
destroy all
.endc
.end

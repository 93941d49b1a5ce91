Orobal supply rejection to the differential IF with the LO running, 5 MHz ripple
.include blocks/orobal.spice

.param hgmode=1

* SUPPLY WITH RIPPLE AND STATIC PINS
* The ripple is 10 mV peak, so every stage of the circuit stays linear and the figure is its
* small-signal rejection.
vdd vdd_dc 0 {vdd}
vripple vdd vdd_dc sin(0 10m 5meg)
iref vdd iref 50u
vhg hg_drive 0 {hgmode*vdd}
rhg hg_drive hg 1k
ven en_drive 0 {vdd}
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
* LO charge on each coupling averages to zero from the first period on.
.param lo_period={1/2.4g} lo_edge=35p
.param lo_t1={0.5*lo_edge} lo_t2={0.25*lo_period - 0.5*lo_edge} lo_t3={0.25*lo_period}
.param lo_t4={0.25*lo_period + 0.5*lo_edge} lo_t5={0.75*lo_period - 0.5*lo_edge}
.param lo_t6={0.75*lo_period + 0.5*lo_edge} lo_t7={1.25*lo_period - 0.5*lo_edge}
.param lo_t8={1.25*lo_period}
vlop lop_drive 0 pwl(0 0.5 {lo_t1} 1 {lo_t2} 1 {lo_t3} 0.5 {lo_t4} 0
+ {lo_t5} 0 {lo_t6} 1 {lo_t7} 1 {lo_t8} 0.5) r={lo_t3}
rlop lop_drive lop 50
vlon lon_drive 0 pwl(0 0.5 {lo_t1} 0 {lo_t2} 0 {lo_t3} 0.5 {lo_t4} 1
+ {lo_t5} 1 {lo_t6} 0 {lo_t7} 0 {lo_t8} 0.5) r={lo_t3}
rlon lon_drive lon 50

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

* INTEGRATION TOLERANCE
* reltol is tightened to 1e-5 in this bench, and the run takes about 1.7 times as long. At the
* project's 1e-4 the integration error puts about 3.6 uV at 5 MHz on the IF, locked to the
* ripple, which caps the figure near 69 dB in HG at tt. At 1e-5 the cap is near 100 dB (44 nV
* with 10 mV of ripple, 206 nV with 20 mV, so still not linear). At the 35 dB limit the IF tone
* is 180 uV, and either error moves the figure by less than 0.2 dB.
.options reltol=1e-5

.control
set num_threads=1
option noinit
save v(vdd) v(ifp) v(ifn)

* HG, THEN LG
* 250 ns each. The post skips the first 50 ns, while the couplings settle from the operating
* point, and reads exactly one ripple period after it. A 600 ns run at tt had settled by 25 ns.
echo "lo running: 2.4 GHz from t = 0, operating point at the 0.5 V LO mean, 5 MHz ripple of 10 mV"
alterparam hgmode=1
reset
tran 2p 250n 0 4p
write psrr_lo_hg.raw v(vdd) v(ifp) v(ifn)
destroy all

alterparam hgmode=0
reset
tran 2p 250n 0 4p
write psrr_lo_lg.raw v(vdd) v(ifp) v(ifn)
destroy all
.endc
.end

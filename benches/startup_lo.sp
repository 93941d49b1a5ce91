Orobal LG start-up after a supply ramp, LO running
.include blocks/ctrl.spice
.include blocks/bias.spice
.include blocks/lna.spice
.include blocks/balun.spice
.include blocks/mixer.spice
.include blocks/orobal.spice

.param start=0

* SUPPLY
* One pwl serves both runs: start=0 ramps VDD over 1 us, start=1 holds it from the operating point.
vdd vdd 0 pwl(0 {start*vdd} 1u {vdd} 3u {vdd})
iref vdd iref 50u

* STATIC PINS, LG
rhg hg 0 1k
ren en vdd 1k

* RF SOURCE AND PAD, QUIET
vrf rf_src 0 dc 0
rrf rf_src rf_s 50
cblock rf_s rf_board 1n
lpad rf_board rf_pad 1.5n
rpad rf_pad rfin 1.13
cpad rfin 0 300f

* LO, 2.4 GHZ SQUARE FROM 50 OHM PER PIN, RUNNING THROUGH THE RAMP
vlop lop_src 0 pulse(0 1 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlop lop_src lop 50
vlon lon_src 0 pulse(1 0 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlon lon_src lon 50

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
save i(vdd) v(vdd) v(xdut.bout)

* A 10 ps step ceiling gives each LO edge a few points. The runs stop at 3 us, since the
* held-LO start-up settles by 1.6 us at every corner.
tran 10p 3u 0 10p
write ramp.raw i(vdd) v(vdd) v(xdut.bout)

alterparam start=1
reset
tran 10p 3u 0 10p
write full.raw i(vdd) v(vdd) v(xdut.bout)

.endc
.end

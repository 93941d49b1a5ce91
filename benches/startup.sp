Orobal LG start-up after a supply ramp
.include blocks/ctrl.spice
.include blocks/bias.spice
.include blocks/lna.spice
.include blocks/balun.spice
.include blocks/mixer.spice
.include blocks/orobal.spice

.param start=0

* SUPPLY
* One pwl serves both runs: start=0 ramps VDD over 1 us, start=1 holds it from the operating point.
vdd vdd 0 pwl(0 {start*vdd} 1u {vdd} 4u {vdd})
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

* LO HELD
vlop lop_src 0 dc 1.0
rlop lop_src lop 50
vlon lon_src 0 dc 0
rlon lon_src lon 50

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
save i(vdd) v(vdd) v(xdut.bout)

* With the LO held the fastest settling nodes are RC couplings of 5 ns and more, so a 5 ns
* step ceiling keeps each run near 800 points.
tran 2n 4u 0 5n
write ramp.raw i(vdd) v(vdd) v(xdut.bout)

alterparam start=1
reset
tran 2n 4u 0 5n
write full.raw i(vdd) v(vdd) v(xdut.bout)

* LG supply current at full VDD
let idd_lg_ma = -1e3*i(vdd)[length(time)-1]
print idd_lg_ma
.endc
.end

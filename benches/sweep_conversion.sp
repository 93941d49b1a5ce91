Orobal conversion gain against RF frequency, 20 MHz IF, HG then LG
.include blocks/orobal.spice

* RF frequency of the point, set by the sweep. A multiple of 20 MHz keeps the RF and the LO on
* the bin grid of the 50 ns window.
.param frf=2.42g
.param flo={frf - 20meg}

* SUPPLY AND STATIC PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vhg hg_drive 0 {vdd}
rhg hg_drive hg 1k
ven en_drive 0 {vdd}
ren en_drive en 1k

* RF SOURCE, -40 DBM AVAILABLE
vrf rf_emf 0 dc 0 sin(0 6.3246m {frf})
rrf rf_emf rf_src 50
cblock rf_src rf_board 1n
lpad rf_board rf_wire 1.5n
rpad rf_wire rfin 1.13
cpad rfin 0 300f

* LO SQUARE FROM 50 OHM PER PIN
vlop lop_drive 0 pulse(0 1 0 35p 35p {0.5/flo - 35p} {1/flo})
rlop lop_drive lop 50
vlon lon_drive 0 pulse(1 0 0 35p 35p {0.5/flo - 35p} {1/flo})
rlon lon_drive lon 50

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
save v(ifp) v(ifn) i(vdd)
tran 2p 70n 0 4p
write hg.raw v(ifp) v(ifn) i(vdd)
alter vhg dc=0
tran 2p 70n 0 4p
write lg.raw v(ifp) v(ifn) i(vdd)
.endc
.end

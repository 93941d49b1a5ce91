Orobal model fit and comparison: HG conversion gain of the transistors with the LO running, at the level of level.spice
.include header.spice
.include cells.spice
.include level.spice
.include blocks/orobal.spice

* SUPPLY AND STATIC PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vhg hg_drive 0 {vdd}
rhg hg_drive hg 1k
ven en_drive 0 {vdd}
ren en_drive en 1k

* RF SOURCE AT 2.42 GHZ
vrf rf_emf 0 dc 0 sin(0 {emf} 2.42g)
rrf rf_emf rf_src 50
cblock rf_src rf_board 1n
lpad rf_board rf_wire 1.5n
rpad rf_wire rfin 1.13
cpad rfin 0 300f

* LO, 2.4 GHZ SQUARE FROM 50 OHM PER PIN
vlop lop_drive 0 pulse(0 1 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlop lop_drive lop 50
vlon lon_drive 0 pulse(1 0 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlon lon_drive lon 50

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
save v(ifp) v(ifn)
* A step of at most 8 ps reads the gain 0.03 dB below 4 ps at tt, for a third less time.
tran 2p 70n 0 8p
write conversion.raw v(ifp) v(ifn)
.endc
.end

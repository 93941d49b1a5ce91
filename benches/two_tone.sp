Orobal HG two-tone intercept on the transistors, 2.42 and 2.425 GHz at -25 dBm each
.include blocks/orobal.spice

* SUPPLY AND STATIC PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vhg hg_drive 0 {vdd}
rhg hg_drive hg 1k
ven en_drive 0 {vdd}
ren en_drive en 1k

* TWO RF TONES, -25 DBM AVAILABLE EACH
vrf rf_emf 0 dc 0 sin(0 35.566m 2.42g)
vtone rf_tone rf_emf dc 0 sin(0 35.566m 2.425g)
rrf rf_tone rf_src 50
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
tran 2p 220n 0 4p
write two_tone.raw v(ifp) v(ifn)
.endc
.end

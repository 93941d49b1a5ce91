Orobal input match S11 against frequency, 0.2 to 3 GHz, HG and LG
.include blocks/ctrl.spice
.include blocks/bias.spice
.include blocks/lna.spice
.include blocks/balun.spice
.include blocks/mixer.spice
.include blocks/orobal.spice

.param hgmode=1

* SUPPLY AND STATIC PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vhg hg_drive 0 {hgmode*vdd}
rhg hg_drive hg 1k
ren en vdd 1k

* RF SOURCE AND PAD
* The port is the board side of the bondwire, behind the DC block, driven by a 1 V EMF in 50 ohm.
vrf rf_src 0 dc 0 ac 1
rrf rf_src port 50
cblock port rf_board 1n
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
save v(port)

* HG
alterparam hgmode=1
reset
ac lin 141 0.2g 3g
write s11_hg.raw v(port)

* LG
alterparam hgmode=0
reset
ac lin 141 0.2g 3g
write s11_lg.raw v(port)

.endc
.end

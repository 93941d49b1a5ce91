Orobal model fit: LG pair compression at five input levels, LO held
.include header.spice
.include cells.spice
.include blocks/orobal.spice

* SUPPLY AND STATIC PINS
vdd vdd 0 {vdd}
iref vdd iref 50u
vhg hg_drive 0 {vdd}
rhg hg_drive hg 1k
ven en_drive 0 {vdd}
ren en_drive en 1k

* RF SOURCE AT 2.42 GHZ
vrf rf_emf 0 dc 0 sin(0 1m 2.42g)
rrf rf_emf rf_src 50
cblock rf_src rf_board 1n
lpad rf_board rf_wire 1.5n
rpad rf_wire rfin 1.13
cpad rfin 0 300f

* LO PINS ON THEIR 50 OHM SOURCES
vlop lop_drive 0 dc 0.5 ac 0.5
rlop lop_drive lop 50
vlon lon_drive 0 dc 0.5 ac 0.5 180
rlon lon_drive lon 50

* GATE FEEDS, ONE LO STATE
* Resistive feeds, since 1 kH chokes stall the transient at its first step.
vgate_p gate_p_src 0 0.8
rgate_p gate_p_src xdut.xmixer.glop 100
vgate_n gate_n_src 0 0.8
rgate_n gate_n_src xdut.xmixer.glon 100

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
set appendwrite
shell rm -f levels.raw
alter vhg dc=0

* held gate swing from this corner's LO coupling, with the feeds lifted off the gates
* The running LO steps each pin by 1 V behind 50 ohm, and each gate follows by the coupling.
alter rgate_p resistance = 1g
alter rgate_n resistance = 1g
ac lin 1 2.4g 2.4g
let coupling = mag(v(xdut.xmixer.glop) - v(xdut.xmixer.glon)) / mag(v(lop_drive) - v(lon_drive))
let lo_swing = 0.5 * coupling
echo "LO coupling $&coupling, held gate swing $&lo_swing V a side"
set lo_swing = "$&lo_swing"
destroy all
alter rgate_p resistance = 100
alter rgate_n resistance = 100

set bias = 0.8
repeat 3
  let high = $bias + $lo_swing
  let low = $bias - $lo_swing
  alter vgate_p dc = $&high
  alter vgate_n dc = $&low
  op
  let bias = v(xdut.vb_lo)
  set bias = "$&bias"
  destroy all
end

* -30 -20 -15 -10 -5 dBm (EMF amplitudes)
foreach amplitude 20m 63.246m 112.47m 200m 355.66m
  alter @vrf[sin] = [ 0 $amplitude 2.42g ]
  tran 4p 6n 0 4p
  write levels.raw v(ifp) v(ifn) v(rfin)
  destroy all
end
.endc
.end

Orobal model fit: pair compression at five input levels a mode, LO held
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
vlop lop_drive 0 dc 0.5
rlop lop_drive lop 50
vlon lon_drive 0 dc 0.5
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
let lo_swing = 0.483

* HG at -40 -30 -25 -20 -15 dBm, LG at -30 -20 -15 -10 -5 dBm (EMF amplitudes)
foreach hg_level 1 0
  if $hg_level = 1
    set amplitudes = ( 6.3246m 20m 35.566m 63.246m 112.47m )
  else
    alter vhg dc=0
    set amplitudes = ( 20m 63.246m 112.47m 200m 355.66m )
  end

  set bias = 0.8
  repeat 3
    let high = $bias + lo_swing
    let low = $bias - lo_swing
    alter vgate_p dc = $&high
    alter vgate_n dc = $&low
    op
    let bias = v(xdut.vb_lo)
    set bias = "$&bias"
    destroy all
  end

  foreach amplitude $amplitudes
    alter @vrf[sin] = [ 0 $amplitude 2.42g ]
    tran 4p 6n 0 4p
    write levels.raw v(ifp) v(ifn) v(rfin)
    destroy all
  end
end
.endc
.end

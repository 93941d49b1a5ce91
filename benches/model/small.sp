Orobal model fit: input admittance, transfer, LO steering, IF impedance and noise, LO held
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

* RF SOURCE AND PAD
* The source resistor is silent, and model/bench.py adds its 290 K noise to the figure.
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_src 50 noisy=0
cblock rf_src rf_board 1n
lpad rf_board rf_wire 1.5n
rpad rf_wire rfin 1.13
cpad rfin 0 300f

* LO PINS ON THEIR 50 OHM SOURCES
vlop lop_drive 0 dc 0.5 ac 0
rlop lop_drive lop 50
vlon lon_drive 0 dc 0.5 ac 0
rlon lon_drive lon 50

* GATE FEEDS
* The quad gates are AC-coupled, so each gate is held by a DC feed on the gate itself.
vgate_p gate_p_src 0 0.8
lgate_p gate_p_src xdut.xmixer.glop 1k
vgate_n gate_n_src 0 0.8
lgate_n gate_n_src xdut.xmixer.glon 1k

* IF LOAD AND TEST CURRENT
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p
iif ifn ifp dc 0 ac 0

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
set appendwrite
shell rm -f small.raw

* HG, THEN LG
foreach hg_level 1 0
  if $hg_level = 0
    alter vhg dc=0
  end

  * gate bias settled at the vb_lo line over three passes
  set bias = 0.8
  repeat 3
    alter vgate_p dc = $bias
    alter vgate_n dc = $bias
    op
    let bias = v(xdut.vb_lo)
    set bias = "$&bias"
    destroy all
  end

  * LO pin admittance and transfer to the gates, both gates at the bias
  alter @vrf[acmag] = 0
  alter @vlop[acmag] = 0.5
  alter @vlon[acmag] = 0.5
  alter @vlon[acphase] = 180
  ac lin 1 2.4g 2.4g
  write small.raw v(lop) v(lon) v(lop_drive) v(lon_drive) v(xdut.xmixer.glop) v(xdut.xmixer.glon)

  * The widest split is this corner's held gate difference. The running LO steps each pin by
  * 1 V behind 50 ohm, and the gates follow by the coupling read above.
  let widest = mag(v(xdut.xmixer.glop) - v(xdut.xmixer.glon)) / mag(v(lop_drive) - v(lon_drive))
  let lo_swing = 0.5 * widest
  echo "hg $hg_level: LO coupling $&widest, held gate swing $&lo_swing V a side"
  set widest = "$&widest"
  destroy all
  alter @vlop[acmag] = 0
  alter @vlon[acmag] = 0

  * steering: RF transfer and IF impedance at each gate difference
  foreach split 0 0.05 0.1 0.15 0.2 0.3 0.45 $widest
    let high = $bias + $split/2
    let low = $bias - $split/2
    alter vgate_p dc = $&high
    alter vgate_n dc = $&low
    op
    write small.raw v(ifp) v(ifn) v(xdut.xmixer.glop) v(xdut.xmixer.glon)
    alter @vrf[acmag] = 1
    alter @iif[acmag] = 0
    ac lin 1 2.42g 2.42g
    write small.raw v(ifp) v(ifn) v(rfin) v(rf_wire)
    alter @vrf[acmag] = 0
    alter @iif[acmag] = 1
    ac lin 122 20meg 2.44g
    write small.raw v(ifp) v(ifn)
    destroy all
  end

  * noise at the gm pair inputs, gates held in one state
  alter @vrf[acmag] = 1
  alter @iif[acmag] = 0
  if $hg_level = 1
    noise v(xdut.lna_outp, xdut.lna_outn) vrf lin 1 2.4g 2.4g
  else
    noise v(rfin, xdut.bout) vrf lin 1 2.4g 2.4g
  end
  setplot noise1
  write small.raw inoise_spectrum
  destroy all
end
.endc
.end

Orobal supply rejection against ripple frequency, 0.1 to 100 MHz, LO held at the switch gates
.include blocks/orobal.spice

* SUPPLY WITH RIPPLE AND STATIC PINS
vdd vdd 0 dc {vdd} ac 1
iref vdd iref 50u
vhg hg_drive 0 {vdd}
rhg hg_drive hg 1k
ven en_drive 0 {vdd}
ren en_drive en 1k

* RF SOURCE AT REST
rrf rf_src 0 50
cblock rf_src rf_board 1n
lpad rf_board rf_wire 1.5n
rpad rf_wire rfin 1.13
cpad rfin 0 300f

* LO PINS ON THEIR 50 OHM SOURCES
vlop lop_drive 0 dc 1 ac 0
rlop lop_drive lop 50
vlon lon_drive 0 dc 0 ac 0
rlon lon_drive lon 50

* GATE FEEDS
* The quad gates are AC-coupled, so each LO state is held by a DC feed on the gate itself.
vgate_p gate_p_src 0 0.8
lgate_p gate_p_src xdut.xmixer.glop 1k
vgate_n gate_n_src 0 0.8
lgate_n gate_n_src xdut.xmixer.glon 1k

* IF LOAD
rif ifp ifn 10k
cifp ifp 0 1p
cifn ifn 0 1p

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1
* hg pin high, then low
foreach hg_level 1 0
  if $hg_level eq 0
    alter vhg dc=0
  end

  * held gate swing from this corner's LO coupling
  * The running LO steps each pin by 1 V behind 50 ohm, and each gate follows by the ratio of the
  * LO coupling capacitor to the quad's gate capacitance, which moves with process and the cap corner.
  alter vgate_p dc = 0.8
  alter vgate_n dc = 0.8
  alter @vdd[acmag] = 0
  alter @vlop[acmag] = 0.5
  alter @vlon[acmag] = 0.5
  alter @vlon[acphase] = 180
  ac lin 1 2.4g 2.4g
  let coupling = mag(v(xdut.xmixer.glop) - v(xdut.xmixer.glon)) / mag(v(lop_drive) - v(lon_drive))
  let lo_swing = 0.5 * coupling
  echo "hg $hg_level: LO coupling $&coupling, held gate swing $&lo_swing V a side"
  set lo_swing = "$&lo_swing"
  destroy all
  alter @vdd[acmag] = 1
  alter @vlop[acmag] = 0
  alter @vlon[acmag] = 0

  foreach state 1 0
    if $state eq 1
      alter vlop dc=1
      alter vlon dc=0
    else
      alter vlop dc=0
      alter vlon dc=1
    end
    * gate levels around the vb_lo operating point, settled over three passes
    set bias = 0.8
    repeat 3
      let high = $bias + $lo_swing
      let low = $bias - $lo_swing
      if $state eq 1
        alter vgate_p dc = $&high
        alter vgate_n dc = $&low
      else
        alter vgate_p dc = $&low
        alter vgate_n dc = $&high
      end
      op
      let bias = v(xdut.vb_lo)
      set bias = "$&bias"
      destroy all
    end
    op
    let gate_p = v(xdut.xmixer.glop)
    let gate_n = v(xdut.xmixer.glon)
    let vb_lo = v(xdut.vb_lo)
    echo "hg $hg_level, lop $state: gate_p = $&gate_p V, gate_n = $&gate_n V, vb_lo = $&vb_lo V"
    ac dec 20 100k 100meg
    write psrr_hg{$hg_level}_lop{$state}.raw v(ifp) v(ifn)
    destroy all
  end
end
.endc
.end

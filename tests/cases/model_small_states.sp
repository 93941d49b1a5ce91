Model bench case: LO-held block runs of known coupling, steering, IF impedance and noise, one a mode
* The gate difference steers 10 mA tanh(split / 0.2 V) into 500 ohm, seen at 2.42 GHz.
vrfin rfin 0 dc 0 ac 0.5
vwire rf_wire 0 dc 0 ac 0.5113
vlop_drive lop_drive 0 dc 0.5 ac 0.5
vlon_drive lon_drive 0 dc 0.5 ac 0.5 180
vlop lop 0 dc 0.5 ac 0.45
vlon lon 0 dc 0.5 ac 0.45 180
vglop xdut.xmixer.glop 0 dc 0.8 ac 0.23
vglon xdut.xmixer.glon 0 dc 0.8 ac 0.23 180
vifp ifp 0 dc 0.6 ac 0
vifn ifn 0 dc 0.6 ac 0 180

* NOISE OF TWO 50 OHM RESISTORS
vnoise noise_in 0 dc 0 ac 1
rnoise_source noise_in noise_out 50
rnoise_load noise_out 0 50

.control
set num_threads=1
set appendwrite
shell rm -f model_small_states.raw
foreach mode 1 0
  ac lin 1 2.4g 2.4g
  write model_small_states.raw v(lop) v(lon) v(lop_drive) v(lon_drive) v(xdut.xmixer.glop) v(xdut.xmixer.glon)
  destroy all

  foreach split 0 0.05 0.1 0.15 0.2 0.3 0.45 0.9
    let high = 0.8 + $split / 2
    let low = 0.8 - $split / 2
    let side = 2.5 * tanh($split / 0.2)
    alter vglop dc = $&high
    alter vglon dc = $&low
    op
    write model_small_states.raw v(ifp) v(ifn) v(xdut.xmixer.glop) v(xdut.xmixer.glon)
    alter @vifp[acmag] = $&side
    alter @vifn[acmag] = $&side
    ac lin 1 2.42g 2.42g
    write model_small_states.raw v(ifp) v(ifn) v(rfin) v(rf_wire)
    alter @vifp[acmag] = 250
    alter @vifn[acmag] = 250
    ac lin 122 20meg 2.44g
    write model_small_states.raw v(ifp) v(ifn)
    destroy all
  end

  noise v(noise_out) vnoise lin 1 2.4g 2.4g
  setplot noise1
  write model_small_states.raw inoise_spectrum
  destroy all
end
.endc
.end

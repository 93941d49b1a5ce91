Orobal model runs: HG and LG benches side by side, level sweep, two tones and noise
.include model_cards.spice
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* HG BENCH
vrf_hg rf_emf_hg 0 dc 0 sin(0 1m 2.42g) ac 1
vtone_hg rf_tone_hg rf_emf_hg dc 0 sin(0 0 2.425g)
rrf_hg rf_tone_hg rf_src_hg 50 noisy=0
cblock_hg rf_src_hg rf_board_hg 1n
lpad_hg rf_board_hg rf_wire_hg 1.5n
rpad_hg rf_wire_hg rfin_hg 1.13
cpad_hg rfin_hg 0 300f
vlop_hg lop_drive_hg 0 pulse(0 1 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlop_hg lop_drive_hg lop_hg 50
vlon_hg lon_drive_hg 0 pulse(1 0 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlon_hg lon_drive_hg lon_hg 50
* The IF load is kept out of the noise figure, which is that of the gm pair inputs.
rif_hg ifp_hg ifn_hg 10k noisy=0
cifp_hg ifp_hg 0 1p
cifn_hg ifn_hg 0 1p
nhg rfin_hg lop_hg lon_hg ifp_hg ifn_hg orobal_hg

* LG BENCH
vrf_lg rf_emf_lg 0 dc 0 sin(0 1m 2.42g)
vtone_lg rf_tone_lg rf_emf_lg dc 0 sin(0 0 2.425g)
rrf_lg rf_tone_lg rf_src_lg 50
cblock_lg rf_src_lg rf_board_lg 1n
lpad_lg rf_board_lg rf_wire_lg 1.5n
rpad_lg rf_wire_lg rfin_lg 1.13
cpad_lg rfin_lg 0 300f
vlop_lg lop_drive_lg 0 pulse(0 1 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlop_lg lop_drive_lg lop_lg 50
vlon_lg lon_drive_lg 0 pulse(1 0 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlon_lg lon_drive_lg lon_lg 50
rif_lg ifp_lg ifn_lg 10k
cifp_lg ifp_lg 0 1p
cifn_lg ifn_lg 0 1p
nlg rfin_lg lop_lg lon_lg ifp_lg ifn_lg orobal_lg

.control
pre_osdi orobal.osdi
set num_threads=1
set appendwrite
shell rm -f behaviour.raw

* LEVEL SWEEP, ONE TONE, -40 TO +4 DBM AVAILABLE (EMF AMPLITUDES)
foreach amplitude 6.3246m 20m 31.698m 39.905m 50.238m 63.246m 79.621m 100.24m 126.19m 158.87m 200m 251.79m 316.98m 399.05m 502.38m 632.46m 796.21m 1.0024
  alter @vrf_hg[sin] = [ 0 $amplitude 2.42g ]
  alter @vrf_lg[sin] = [ 0 $amplitude 2.42g ]
  tran 2p 70n 0 2p
  write behaviour.raw v(ifp_hg) v(ifn_hg) v(ifp_lg) v(ifn_lg)
  destroy all
end

* TWO TONES AT 2.42 AND 2.425 GHZ, -35 TO -15 DBM EACH
foreach amplitude 11.247m 20m 35.566m 63.246m 112.47m
  alter @vrf_hg[sin] = [ 0 $amplitude 2.42g ]
  alter @vtone_hg[sin] = [ 0 $amplitude 2.425g ]
  alter @vrf_lg[sin] = [ 0 $amplitude 2.42g ]
  alter @vtone_lg[sin] = [ 0 $amplitude 2.425g ]
  tran 2p 220n 0 2p
  write behaviour.raw v(ifp_hg) v(ifn_hg) v(ifp_lg) v(ifn_lg)
  destroy all
end

* NOISE OF THE HG MODEL
alter @vrf_hg[sin] = [ 0 0 2.42g ]
alter @vtone_hg[sin] = [ 0 0 2.425g ]
noise v(ifp_hg, ifn_hg) vrf_hg lin 1 2.4g 2.4g
setplot noise1
write behaviour.raw inoise_spectrum
quit
.endc
.end

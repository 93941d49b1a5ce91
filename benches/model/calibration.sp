Orobal model calibration: HG model gain at -40 dBm with its pair left linear
.include calibration_cards.spice
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* HG BENCH
vrf_hg rf_emf_hg 0 dc 0 sin(0 6.3246m 2.42g)
rrf_hg rf_emf_hg rf_src_hg 50 noisy=0
cblock_hg rf_src_hg rf_board_hg 1n
lpad_hg rf_board_hg rf_wire_hg 1.5n
rpad_hg rf_wire_hg rfin_hg 1.13
cpad_hg rfin_hg 0 300f
vlop_hg lop_drive_hg 0 pulse(0 1 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlop_hg lop_drive_hg lop_hg 50
vlon_hg lon_drive_hg 0 pulse(1 0 0 35p 35p {0.5/2.4g - 35p} {1/2.4g})
rlon_hg lon_drive_hg lon_hg 50
rif_hg ifp_hg ifn_hg 10k noisy=0
cifp_hg ifp_hg 0 1p
cifn_hg ifn_hg 0 1p
nhg rfin_hg lop_hg lon_hg ifp_hg ifn_hg orobal_hg

.control
pre_osdi orobal.osdi
set num_threads=1
tran 2p 70n 0 2p
write calibration.raw v(ifp_hg) v(ifn_hg) v(rfin_hg)
quit
.endc
.end

Model bench case: IF and rfin tones of known amplitude in place of the calibration run
vifp ifp_hg 0 sin(0 50m 20meg)
vifn ifn_hg 0 sin(0 -50m 20meg)
vrfin rfin_hg 0 sin(0 3m 2.42g)
r1 ifp_hg ifn_hg 1k
r2 rfin_hg 0 1k
.control
set num_threads=1
tran 2p 70n 0 2p
write model_calibration_tones.raw v(ifp_hg) v(ifn_hg) v(rfin_hg)
.endc
.end

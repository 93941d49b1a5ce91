Model bench case: an IF tone of the level file's EMF in place of a transistor conversion run
.include header.spice
.include cells.spice
.include level.spice
vifp ifp 0 dc 0.6 sin(0 {emf / 2} 20meg)
vifn ifn 0 dc 0.6 sin(0 {-emf / 2} 20meg)
.control
set num_threads=1
tran 0.1n 70n 0 0.1n
write conversion.raw v(ifp) v(ifn)
.endc
.end

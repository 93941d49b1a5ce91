Orobal LNA noise figure at 2.4 GHz, HG
.include blocks/ctrl.spice
.include blocks/bias.spice
.include blocks/lna.spice
.include blocks/balun.spice
.include blocks/mixer.spice
.include blocks/orobal.spice

* SUPPLY AND STATIC PINS, HG
vdd vdd 0 {vdd}
iref vdd iref 50u
rhg hg vdd 1k
ren en vdd 1k

* RF SOURCE AND PAD
* The source resistor is silent and its 290 K noise is added below, because ngspice puts a
* resistor given temp=16.85 at 317 K whatever the circuit temperature.
vrf rf_src 0 dc 0 ac 1
rrf rf_src port 50 noisy=0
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

* RESISTOR REFERENCES
* Copies of the LNA load unit and of Rp outside the IP give their resistance at the corner, so
* the operating point below reads branch currents from node voltages alone. RLCS is 16/3 units.
vunit unit_top 0 1
xunit unit_top 0 0 rppd w=3u l=6.6u b=0
vrpref rpref_top 0 1
xrpref rpref_top 0 0 rppd w=3u l=5.2u b=0

* RPPD NOISE CHECK
* A lone load unit fed by a current source must show 4kTR at its node.
icheck 0 check dc 0 ac 1
xcheck check 0 0 rppd w=3u l=6.6u b=0

.control
set num_threads=1

* OPERATING POINT
* The FB current is the CG current less the Rp current, from the balance at the input node.
save v(rfin) v(vdd) v(xdut.xlna.cgd) v(xdut.xlna.csd) v(xdut.xlna.rpb) i(vunit) i(vrpref)
op
let runit = -1/i(vunit)
let rrp = -1/i(vrpref)
let icg_ma = 1e3*(v(vdd) - v(xdut.xlna.cgd))/runit
let ics_ma = 16e3/3*(v(vdd) - v(xdut.xlna.csd))/runit
let irp_ma = 1e3*(v(rfin) - v(xdut.xlna.rpb))/rrp
let ifb_ma = icg_ma - irp_ma
echo "lna_op_vin_v = $&v(rfin)"
echo "lna_op_icg_ma = $&icg_ma"
echo "lna_op_ifb_ma = $&ifb_ma"
echo "lna_op_ics_ma = $&ics_ma"
echo "lna_op_irp_ma = $&irp_ma"

* RPPD NOISE CHECK
save onoise_spectrum inoise_spectrum
noise v(check) icheck lin 1 2.4g 2.4g
let kelvin = 273.15 + $temp
let rppd_noise_ratio = onoise_spectrum*onoise_spectrum/(4*1.380649e-23*kelvin*op1.runit)
echo "lna_rppd_noise_ratio = $&rppd_noise_ratio"
if (rppd_noise_ratio < 0.9) | (rppd_noise_ratio > 1.1)
  set rppd_silent
end

* NOISE FIGURE
noise v(xdut.lna_outp, xdut.lna_outn) vrf lin 1 2.4g 2.4g
let source_noise = 4*1.380649e-23*290*50
let noise_factor = 1 + inoise_spectrum*inoise_spectrum/source_noise
let nf_db = 10*log10(noise_factor)

* A kit resistor that lost its thermal noise would make the figure optimistic, so it is dropped.
if $?rppd_silent
  echo "rppd thermal noise is missing from .noise"
  unlet nf_db
end
print nf_db
.endc
.end

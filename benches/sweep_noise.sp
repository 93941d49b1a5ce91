Orobal LNA noise figure against frequency, 0.4 to 2.4 GHz, HG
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
* The source resistor is noiseless, and the curve adds the source noise at 290 K by definition.
* An instance temp=16.85 would put it at 317 K in this ngspice, at every corner.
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

* RPPD NOISE CHECK
* A lone LNA load unit fed by a current source must show 4kTR at its node.
vunit unit_top 0 1
xunit unit_top 0 0 rppd w=3u l=6.6u b=0
icheck 0 check dc 0 ac 1
xcheck check 0 0 rppd w=3u l=6.6u b=0

.control
set num_threads=1
save i(vunit)
op
let runit = -1/i(vunit)

* RPPD NOISE CHECK
* Nothing is written when the kit resistor is silent, since every figure would read low.
save onoise_spectrum inoise_spectrum
noise v(check) icheck lin 1 2.4g 2.4g
let kelvin = 273.15 + $temp
let rppd_noise_ratio = onoise_spectrum*onoise_spectrum/(4*1.380649e-23*kelvin*op1.runit)
echo "lna_rppd_noise_ratio = $&rppd_noise_ratio"
if (rppd_noise_ratio < 0.9) | (rppd_noise_ratio > 1.1)
  echo "rppd thermal noise is missing from .noise"
  quit 1
end

* NOISE FIGURE
* The default sparse solver stays in use, because KLU breaks .noise. The totals are saved too,
* since an empty integrated-noise plot is an ngspice error.
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(xdut.lna_outp, xdut.lna_outn) vrf lin 41 0.4g 2.4g
setplot previous
write nf.raw inoise_spectrum
.endc
.end

Datasheet curves case: known S11, noise figure and supply rejection
* S11: 1 V EMF behind 50 ohm into 100 ohm in HG (gamma 1/3, -9.542 dB) and 150 ohm in LG
* (gamma 1/2, -6.021 dB).
vrf rf_src 0 dc 0 ac 1
rrf rf_src port 50
rload port 0 100

* NOISE: a noiseless 50 ohm source into 100 ohm at 290 K adds half the source noise, 1.761 dB.
.temp 16.85
vnoise noise_src 0 dc 0 ac 1
rsource noise_src noise_out 50 noisy=0
rmatch noise_out 0 100

* SUPPLY REJECTION: 1 V AC into dividers of 1/100, 1/200, 1/316.23 and 1/1000, so 40.00,
* 46.02, 50.00 and 60.00 dB for hg1 lop1, hg1 lop0, hg0 lop1 and hg0 lop0.
vdd vdd 0 dc 1.2 ac 1
rtop vdd ifp 99
rbottom ifp 0 1
rifn ifn 0 1k

.control
set num_threads=1
ac lin 11 0.4g 2.4g
write s11_hg.raw v(port)
alter rload 150
ac lin 11 0.4g 2.4g
write s11_lg.raw v(port)

noise v(noise_out) vnoise lin 5 0.4g 2.4g
setplot previous
write nf.raw inoise_spectrum
destroy all

ac dec 5 1meg 100meg
write psrr_hg1_lop1.raw v(ifp) v(ifn)
alter rtop 199
ac dec 5 1meg 100meg
write psrr_hg1_lop0.raw v(ifp) v(ifn)
alter rtop 315.2278
ac dec 5 1meg 100meg
write psrr_hg0_lop1.raw v(ifp) v(ifn)
alter rtop 999
ac dec 5 1meg 100meg
write psrr_hg0_lop0.raw v(ifp) v(ifn)
.endc
.end

Orobal front-end noise figure estimate in HG, from .noise with the LO held
.include blocks/orobal.spice

* SUPPLY AND STATIC PINS, HG
vdd vdd 0 {vdd}
iref vdd iref 50u
rhg hg vdd 1k
ren en vdd 1k

* RF SOURCE AND PAD
* The source resistor is silent and its 290 K noise is added in the figure, as in lna_noise.
vrf rf_src 0 dc 0 ac 1
rrf rf_src port 50 noisy=0
cblock port rf_board 1n
lpad rf_board rf_pad 1.5n
rpad rf_pad rfin 1.13
cpad rfin 0 300f

* LO PINS ON THEIR 50 OHM SOURCES
vlop lop_src 0 dc 1 ac 0
rlop lop_src lop 50
vlon lon_src 0 dc 0 ac 0
rlon lon_src lon 50

* GATE FEEDS
* Each quad gate is held at vb_lo plus or minus this corner's LO swing through a 1 kH choke,
* so one operating point settles the held state and the feeds carry nothing above 1 MHz.
egate_p gate_p_ref 0 xdut.vb_lo 0 1
vswing_p gate_p_src gate_p_ref dc 0.46
lgate_p gate_p_src xdut.xmixer.glop 1k
egate_n gate_n_ref 0 xdut.vb_lo 0 1
vswing_n gate_n_src gate_n_ref dc -0.46
lgate_n gate_n_src xdut.xmixer.glon 1k

* IF LOAD
* Silent, because it stands for the input of the next stage.
rif ifp ifn 10k noisy=0
cifp ifp 0 1p
cifn ifn 0 1p

* TEST CURRENT AT THE HG GATES
* Differential, used only for the held conversion factor at 20 MHz.
itest_p 0 xdut.xmixer.ghp dc 0 ac 0
itest_n xdut.xmixer.ghn 0 dc 0 ac 0

* GATE SHORTS
* Raised to 1 nF for the IF noise run alone. Below the coupling corner the pair gates carry the
* noise of their bias resistors and of the LNA, which the running LO moves up to the LO
* frequency, so it must not be counted at the IF.
cshort_p xdut.xmixer.ghp 0 1e-18
cshort_n xdut.xmixer.ghn 0 1e-18

xdut rfin lop lon ifp ifn hg en iref vdd 0 orobal

.control
set num_threads=1

* HELD SWING FROM THIS CORNER'S LO COUPLING
alter @vrf[acmag] = 0
alter @vlop[acmag] = 0.5
alter @vlon[acmag] = 0.5
alter @vlon[acphase] = 180
ac lin 1 2.4g 2.4g
let swing = 0.5*mag(v(xdut.xmixer.glop) - v(xdut.xmixer.glon))/mag(v(lop_src) - v(lon_src))
let minus_swing = -swing
set swing = "$&swing"
set minus_swing = "$&minus_swing"
echo "held gate swing $swing V a side"
alter @vlop[acmag] = 0
alter @vlon[acmag] = 0

* IF OFFSET
* The pair's own offset changes sign with the LO state and averages out when the LO runs,
* so the mean of the two held states is the offset that reaches the IF.
alter vlop dc = 0
alter vlon dc = 1
alter vswing_p dc = $minus_swing
alter vswing_n dc = $swing
op
let offset = v(ifp) - v(ifn)
set offset_low = "$&offset"
alter vlop dc = 1
alter vlon dc = 0
alter vswing_p dc = $swing
alter vswing_n dc = $minus_swing
op
let offset = v(ifp) - v(ifn)
let if_cm = (v(ifp) + v(ifn))/2
echo "held IF offsets $&offset V with lop high, $offset_low V with lop low, IF level $&if_cm V"
let if_offset_mv = 1e3*abs(offset + $offset_low)/2
print if_offset_mv

* RF GAIN AND NOISE FACTOR AT THE HG GATES
alter @vrf[acmag] = 1
ac lin 1 2.42g 2.42g
let gate_gain = mag(v(xdut.xmixer.ghp) - v(xdut.xmixer.ghn))/0.5
set gate_gain = "$&gate_gain"
save onoise_spectrum inoise_spectrum
noise v(xdut.xmixer.ghp, xdut.xmixer.ghn) vrf lin 1 2.42g 2.42g
let gate_factor = 1 + inoise_spectrum*inoise_spectrum/(4*1.380649e-23*290*50)
set gate_factor = "$&gate_factor"

* HELD CONVERSION FACTOR, GATES TO IF AT 20 MHZ
save all
alter @vrf[acmag] = 0
alter @itest_p[acmag] = 1u
alter @itest_n[acmag] = 1u
ac lin 1 20meg 20meg
let held_gain = mag(v(ifp) - v(ifn))/mag(v(xdut.xmixer.ghp) - v(xdut.xmixer.ghn))
set held_gain = "$&held_gain"
alter @itest_p[acmag] = 0
alter @itest_n[acmag] = 0
alter @vrf[acmag] = 1

* IF NOISE WITH THE LO HELD
* One summary point keeps each device's share, so that the post step can leave out the NMOS
* flicker noise, which the running LO moves up to the LO frequency.
alter cshort_p = 1n
alter cshort_n = 1n
save all
noise v(ifp, ifn) vrf lin 1 20meg 20meg 1
let gate_factor = $gate_factor
let conversion = $gate_gain*$held_gain*2/pi
write frontend_noise.raw
.endc
.end

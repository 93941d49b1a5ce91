Two-tone post-processing case: a cubic of known coefficients
* x holds two 35.566 mV tones (the EMF of -25 dBm) at 20 and 25 MHz, and ifp - ifn = 2x - 0.3x^3.
* The intercept amplitude is sqrt(4/3 * 2/0.3) = 2.9814 V of EMF, which is +13.47 dBm available.
bx x 0 v = 35.566m*(sin(2*3.14159265358979*20e6*time) + sin(2*3.14159265358979*25e6*time))
bifp ifp 0 v = 0.6 + 0.5*(2*v(x) - 0.3*v(x)*v(x)*v(x))
bifn ifn 0 v = 0.6 - 0.5*(2*v(x) - 0.3*v(x)*v(x)*v(x))
.control
set num_threads=1
tran 50p 220n 0 50p
write two_tone.raw v(ifp) v(ifn)
.endc
.end

Supply rejection with the LO running, post-processing case: known IF tone at the ripple frequency
* vdd carries 10 mV of ripple at 5 MHz. The differential IF carries 100 uV at 5 MHz in HG
* (40.00 dB) and 31.623 uV in LG (50.00 dB), under a common-mode 5 MHz tone of 2 mV, LO
* feedthrough and a differential start-up tail of 10 mV that the skipped 50 ns must remove.
.param if_peak=100u
bvdd vdd 0 v = 1.2 + 10m*sin(2*3.14159265358979*5e6*time)
bifp ifp 0 v = 0.6 + 2m*sin(2*3.14159265358979*5e6*time) + 0.5*if_peak*sin(2*3.14159265358979*5e6*time + 0.7)
+ + 20m*sin(2*3.14159265358979*2.4e9*time) + 5m*exp(-time/5n)
bifn ifn 0 v = 0.6 + 2m*sin(2*3.14159265358979*5e6*time) - 0.5*if_peak*sin(2*3.14159265358979*5e6*time + 0.7)
+ + 20m*sin(2*3.14159265358979*2.4e9*time) - 5m*exp(-time/5n)
.control
set num_threads=1
alterparam if_peak=100u
reset
tran 10p 250n 0 10p
write psrr_lo_hg.raw v(vdd) v(ifp) v(ifn)
alterparam if_peak=31.623u
reset
tran 10p 250n 0 10p
write psrr_lo_lg.raw v(vdd) v(ifp) v(ifn)
.endc
.end

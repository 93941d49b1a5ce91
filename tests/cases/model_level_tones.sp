Model bench case: rfin and IF tones of known amplitude in place of the five LG level runs
vrfin rfin 0 dc 0 sin(0 10m 2.42g)
vifp ifp 0 dc 0.6 sin(0 1m 2.42g)
vifn ifn 0 dc 0.6 sin(0 -1m 2.42g)
.control
set num_threads=1
set appendwrite
shell rm -f model_level_tones.raw
* IF peak a side, one a level
foreach side 1m 2m 3m 4m 5m
  let rfin = 10 * $side
  alter @vrfin[sin] = [ 0 $&rfin 2.42g ]
  alter @vifp[sin] = [ 0.6 $side 2.42g ]
  alter @vifn[sin] = [ 0.6 -$side 2.42g ]
  tran 4p 6n 0 4p
  write model_level_tones.raw v(ifp) v(ifn) v(rfin)
  destroy all
end
.endc
.end

Model bench case: a block deck that writes two plots
v1 a 0 dc 1 ac 1
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set appendwrite
shell rm -f model_block_good.raw
op
write model_block_good.raw v(b)
ac lin 1 1meg 1meg
write model_block_good.raw v(b)
.endc
.end

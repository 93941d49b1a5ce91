Model bench case: a block deck whose analysis fails
v1 a 0 dc 1
r1 a 0 1k
.control
set num_threads=1
tran 1n 10n 0 1n
write model_block_error.raw v(a)
let missing = v(nowhere)
.endc
.end

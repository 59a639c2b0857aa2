Divider with a known midpoint for the deck reader
v1 a 0 pwl(0 0 1u 1)
r1 a b 3k
r2 b 0 1k

.control
set num_threads=1
set numdgt=12
tran 10n 1u
meas tran midpoint find v(b) at=0.5u
let quarter = midpoint * 2
print midpoint quarter
.endc
.end

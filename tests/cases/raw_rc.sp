rc and divider for the raw reader
* Written by tests/cases/make_cases.py, which writes it again when run
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
r2 in mid 3k
r3 mid 0 1k
.control
set num_threads=1
tran 5n 4u
write tran_binary.raw v(out) v(mid)
ac dec 10 1k 10meg
write ac_binary.raw v(out)
set filetype=ascii
write ac_ascii.raw v(out)
setplot tran1
write tran_ascii.raw v(out) v(mid)
set appendwrite
write both.raw v(out)
setplot ac1
write both.raw v(out)
.endc
.end

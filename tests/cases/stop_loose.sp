trtol changed at a stop
* Written by tests/cases/make_cases.py, which writes it again when run
vin in 0 sin(0 1 5meg)
r1 in out 1k
c1 out 0 1n
.tran 1n 4u 0 100n
.control
set num_threads=1
stop when time = 2u
run
option trtol=1000
resume
write stop.raw v(out)
.endc
.end

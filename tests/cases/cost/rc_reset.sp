rc step: op, ac, a transient with tstart, one with uic, then two after a reset
v1 in 0 pulse(0 1 1n 1n 1n 5n 10n) ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
op
ac dec 5 1e6 1e9
tran 10p 50n 20n
rusage accept
tran 10p 30n uic
rusage accept
reset
tran 10p 20n
rusage accept
tran 10p 20n
rusage accept
.endc
.end

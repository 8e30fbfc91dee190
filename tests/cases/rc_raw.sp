RC low-pass for the raw-file reader tests
v1 a 0 dc 0 ac 1 pulse(0 1 1u 0.1u 0.1u 5u 10u)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 0.5u 10u
ac dec 3 10k 10meg
setplot tran1
write rc_binary.raw v(a) v(b) i(v1)
set appendwrite
setplot ac1
write rc_binary.raw v(a) v(b) i(v1)
unset appendwrite
set filetype=ascii
setplot tran1
write rc_ascii.raw v(a) v(b) i(v1)
set appendwrite
setplot ac1
write rc_ascii.raw v(a) v(b) i(v1)
.endc
.end

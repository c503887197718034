2 MHz tone with 3 % third harmonic
v1 a 0 sin(0 0.1 2e6)
v2 b a sin(0 0.003 6e6)
r1 b 0 1k
.control
set num_threads=1
tran 1n 2u
fourier 2e6 v(b)
.endc
.end

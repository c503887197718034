series RLC bandpass, f0 = 20 MHz, Q = 1, peak gain 0.5
vin in 0 dc 0 ac 1
r1 in a 1k
l1 a b 15.91549431u
c1 b out 3.978873577p
r2 out 0 1k
.control
set num_threads=1
ac dec 100 1e6 4e8
wrdata rlc_bandpass.txt v(out)
.endc
.end

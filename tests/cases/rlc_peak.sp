Series RLC low-pass, f0 = 5.033 MHz and Q = sqrt(L/C)/R = 2
.options num_threads=1
vin in 0 dc 0 ac 1
r1 in mid 15.8114
l1 mid out 1u
c1 out 0 1n
.control
set filetype=ascii
ac dec 40 10k 1g
write rlc_peak.raw v(out)
.endc
.end

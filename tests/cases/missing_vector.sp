Write of a vector that the analysis did not make
.options num_threads=1
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set filetype=ascii
ac dec 10 1e3 1e6
write missing_vector.raw v(nosuchnode)
.endc
.end

Known loop for Tian's method: gain 1000, poles at 1 kHz and 10 MHz, return through 1k into 1k || 10k
.options num_threads=1
eamp o1 0 gate 0 -1000
r1 o1 o2 1k
c1 o2 0 159.155n
ebuf1 o3 0 o2 0 1
r2 o3 o4 1k
c2 o4 0 15.9155p
ebuf2 o5 0 o4 0 1
rf o5 in 1k
rl in 0 1k
rg gate 0 10k
vprobe in gate dc 0 ac 1
iinject 0 gate dc 0 ac 0
.control
set filetype=ascii
ac dec 50 1 1e9
write tian_voltage.raw v(in) v(gate)
alter vprobe acmag = 0
alter iinject acmag = 1
ac dec 50 1 1e9
write tian_current.raw i(vprobe)
.endc
.end

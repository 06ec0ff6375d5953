First-order RC low-pass, corner 1/(2 pi R C) = 100.0 kHz
.options num_threads=1
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1.5915n
.control
set filetype=ascii
ac dec 40 100 100meg
write rc_lowpass.raw v(out)
.endc
.end

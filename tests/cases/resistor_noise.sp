Thermal noise of a 1 kOhm resistor shunted by 1.5915 nF, driven by a current source
.options num_threads=1 klu=0
.temp 27
iin 0 out dc 0 ac 1
r1 out 0 1k
c1 out 0 1.5915n
.control
set filetype=ascii
noise v(out) iin dec 20 100 100meg 1
setplot noise1
write resistor_noise.raw inoise_spectrum onoise_spectrum
.endc
.end

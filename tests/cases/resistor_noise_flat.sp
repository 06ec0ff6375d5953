Thermal noise of a lone 1 kOhm resistor, driven by a current source
.options num_threads=1 klu=0
.temp 27
iin 0 out dc 0 ac 1
r1 out 0 1k
.control
set filetype=ascii
noise v(out) iin dec 20 100 100meg 1
setplot noise1
write resistor_noise_flat.raw inoise_spectrum onoise_spectrum
setplot noise2
write resistor_noise_flat_total.raw all
.endc
.end

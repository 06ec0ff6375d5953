Instance of a subcircuit that no file defines
.options num_threads=1
vin in 0 dc 0 ac 1
x1 in out nosuchcell
r1 out 0 1k
.control
set filetype=ascii
ac dec 10 1e3 1e6
write unknown_cell.raw v(out)
.endc
.end

TIA midband transimpedance at the default code
.options num_threads=1
.param cf0=0 cf1=0 cf2=0 cf3=1
.include benches/fixture.spice
.include spice/tia_afe.spice
.include benches/frontend.spice

iph photo 0 dc 0 ac 1

.control
ac dec 20 1e5 1e9
meas ac zt find vm(out) at=1e6
let zt_kohm = zt/1000
echo "zt_kohm = $&zt_kohm"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end

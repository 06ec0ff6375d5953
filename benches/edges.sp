Self-test decision edges referred to out, whole analog top, by bisection on an added photocurrent
.options num_threads=1 klu
.param cf0=0 cf1=0 cf2=0 cf3=1
.csparam supply = {vdd}
.include benches/fixture.spice
.include spice/tia_afe.spice

* sequencer outputs through 1 kOhm with 0.5 ns edges, timed as tia_seq at 20 MHz
vsample sample_drive 0 pwl(0 0 20n 0 20.5n {vdd} 220n {vdd} 220.5n 0)
vinject inject_drive 0 pwl(0 0 270n 0 270.5n {vdd} 970n {vdd} 970.5n 0)
vsel_lo sel_lo_drive 0 pwl(0 0 670n 0 670.5n {vdd} 770n {vdd} 770.5n 0)
vsel_hi sel_hi_drive 0 pwl(0 0 770n 0 770.5n {vdd} 970n {vdd} 970.5n 0)
vstrobe strobe_drive 0 pwl(0 0 720n 0 720.5n {vdd} 770n {vdd} 770.5n 0 820n 0 820.5n {vdd} 870n {vdd} 870.5n 0)
rsample sample_drive sample 1k
rinject inject_drive inject 1k
rsel_lo sel_lo_drive sel_lo 1k
rsel_hi sel_hi_drive sel_hi 1k
rstrobe strobe_drive strobe 1k

* ambient loop off, test_en high as in the self-test
rdcen 0 dc_en 1k
rtesten vdd test_en 1k

* Photocurrent added while inject is high, to move the step at out. The low
* edge's trial current holds until the low strobe ends at 770 ns, and the high
* edge's takes over for the high strobe, so one transient decides both edges.
iph_lo photo 0 pulse(0 0 270n 0.5n 0.5n 499.5n 2u)
iph_hi photo 0 pulse(0 0 770n 0.5n 0.5n 2u 4u)

xafe vdd 0 in in out irefpin thrcom thrlo thrhi cf0 cf1 cf2 cf3 sample inject sel_lo sel_hi strobe comp dc_en test_en in dcc_gate dcc_gate tia_afe
ccomp comp 0 5f

.control
save v(out) v(comp)

* Every vector of the search is made before the first run, in the constant
* plot, because a vector made in one run's plot is lost once the next run starts.
let target = vector(2)
let target[0] = 0.21
let target[1] = 0.39
let strobe_at = vector(2)
let strobe_at[0] = 765n
let strobe_at[1] = 865n
let level_at = vector(2)
let level_at[0] = 719n
let level_at[1] = 819n
let low = vector(2)
let high = vector(2)
let mid = vector(2)
let below = vector(2)
let above = vector(2)
let edge = vector(2)
let half = supply / 2
let nominal = 0
let zt = 0
let span = 10m
let steps = 5
let search = 0
let bracketed = 0
let dark = 0
let lifted = 0
let step = 0
let decision = -10
let current_lo = 0
let current_hi = 0
let until = 0
let level = 0
let n = 0
let k = 0

* The step without added photocurrent centres the search windows. A 4 ns
* maximum step is enough, because against 0.5 ns steps the edges at tt and
* ss_cold moved by at most one step of the search's 0.625 mV grid.
tran 0.1n 720n 0 4n
meas tran dark find v(out) at=219n
meas tran lifted find v(out) at=719n
let nominal = lifted - dark
if nominal < 0.1
  echo "error: no test step at out"
  quit 1
end
let zt = nominal / 30u
echo "nominal step $&nominal V"

* Bisection on the added photocurrent, on the same 0.625 mV grid at out as a
* search of 7 steps over +-40 mV. The first search covers +-10 mV in 5 steps,
* and an edge outside it sends both edges through the full search.
while search < 2
  let k = 0
  while k < 2
    let low[k] = (target[k] - span - nominal) / zt
    let high[k] = (target[k] + span - nominal) / zt
    let below[k] = 0
    let above[k] = 0
    let k = k + 1
  end
  let n = 0
  while n < steps
    let mid[0] = (low[0] + high[0]) / 2
    let mid[1] = (low[1] + high[1]) / 2
    let current_lo = mid[0]
    let current_hi = mid[1]
    alter @iph_lo[pulse] = [ 0 $&current_lo 270n 0.5n 0.5n 499.5n 2u ]
    alter @iph_hi[pulse] = [ 0 $&current_hi 770n 0.5n 0.5n 2u 4u ]
    let dark = 0
    tran 0.1n 865n 0 4n
    meas tran dark find v(out) at=219n
    let k = 0
    while k < 2
      let lifted = 0
      let decision = -10
      let until = strobe_at[k]
      let level = level_at[k]
      meas tran lifted find v(out) at=$&level
      meas tran decision find v(comp) at=$&until
      if decision < -1
        echo "error: no decision read"
        quit 1
      end
      let step = lifted - dark
      if decision > half
        let high[k] = mid[k]
        let above[k] = step
      else
        let low[k] = mid[k]
        let below[k] = step
      end
      let k = k + 1
    end
    let n = n + 1
  end

  let bracketed = (above[0] ne 0) & (below[0] ne 0) & (above[1] ne 0) & (below[1] ne 0)
  if bracketed
    let search = 2
  else
    if search = 0
      echo "an edge lies outside +-10 mV, searching +-40 mV"
      let span = 40m
      let steps = 7
      let search = 1
    else
      echo "error: edge not bracketed"
      quit 1
    end
  end
end

* edge halfway between the last steps on either side
let edge[0] = 1e3 * (above[0] + below[0]) / 2
let edge[1] = 1e3 * (above[1] + below[1]) / 2

let edge_lo_mv = edge[0]
let edge_hi_mv = edge[1]
let error_lo = edge_lo_mv - 210
let error_hi = edge_hi_mv - 390
let edge_error_mv = max(abs(error_lo), abs(error_hi))
echo "edge_lo_mv = $&edge_lo_mv"
echo "edge_hi_mv = $&edge_hi_mv"
echo "edge_lo_error_mv = $&error_lo"
echo "edge_hi_error_mv = $&error_hi"
echo "edge_error_mv = $&edge_error_mv"

* CPU time of the run
shell sh $ROOT/meas/cpu.sh
.endc
.end

odenic step: pad settling after a 20 mV step of the port

.include "$ROOT/benches/environment.sp"
.param vstep = 0.02
.param tevent = 200n
.param tstop = {tevent + 3u}
.csparam tevent = {tevent}
.csparam tstop = {tstop}

* port with its step
vport pin 0 dc {vpad + vstep} pwl(0 {vpad} {tevent} {vpad} {tevent + 1n} {vpad + vstep})

.options reltol=1e-5 method=gear
.save v(pad) i(vvdd)

.control
set num_threads=1

* final state
op

tran 0.1n $&tstop 0 1n
let pad_final = op1.v(pad)
let t0 = tevent
let t_end = tstop
let pad_start = v(pad)[0]
let band = abs(pad_final - pad_start) * 0.01
if band lt 0.2m
  let band = 0.2m
end
let error = abs(v(pad) - pad_final)
let outside = (error gt band) * (time ge t0)
let t_last = vecmax(time * outside)
let in_tail = time ge (t_end - 200n)
let tail_error = vecmax(error * in_tail)
let settle_ns = (t_last - t0) * 1e9
if t_last lt t0
  let settle_ns = 0
end
if tail_error gt (band / 2)
  let settle_ns = (t_end - t0) * 1e9
end
let tail_high = vecmax(v(pad) * in_tail + (1 - in_tail) * -1e3)
let tail_low = -vecmax(-v(pad) * in_tail + (1 - in_tail) * -1e3)
let osc_pp_mv = (tail_high - tail_low) * 1e3

* Weigh each time step of the last 200 ns by its length, because the steps are uneven and a
* meas would print its own result as one more figure.
let n = length(time)
let t_late = time[1,n-1]
let t_early = time[0,n-2]
let weight = (t_late - t_early) * (t_early ge (t_end - 200n))
let pad_dc_v = mean(weight * (v(pad)[1,n-1] + v(pad)[0,n-2]) / 2) / mean(weight)
let i_supply_ma = -mean(weight * (i(vvdd)[1,n-1] + i(vvdd)[0,n-2]) / 2) / mean(weight) * 1e3
print settle_ns osc_pp_mv pad_dc_v i_supply_ma
.endc
.end

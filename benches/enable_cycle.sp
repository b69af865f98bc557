.include "$ROOT/benches/environment.sp"
.param en_fall = 2u
.param en_rise = {en_fall + 20u}
.param tevent = {en_rise}
.param tstop = {tevent + 3u}
.csparam tevent = {tevent}
.csparam tstop = {tstop}
.csparam supply_level = {vdd}

* port
vport pin 0 dc {vpad}

.options reltol=1e-5 method=gear
.save v(pad) i(vvdd) i(vport)

.control
set num_threads=1

* active state after the event
op
let supply_final = -i(vvdd)
let port_final = -i(vport)
let p_active_mw = supply_final * supply_level * 1e3
let i_port_ma = port_final * 1e3

tran 0.1n $&tstop 0 2n
let pad_final = op1.v(pad)
let supply_final = op1.supply_final
let t0 = tevent
let t_end = tstop
let in_tail = time ge (t_end - 200n)
let supply = -i(vvdd)

* power-down current
let in_off = (time ge (t0 - 200n)) * (time lt t0)
let off_start = t0 - 200n
meas tran supply_off avg i(vvdd) from=$&off_start to=$&t0
let i_pd_ua = -supply_off * 1e6

* supply current within 2 percent
let band_i = abs(supply_final) * 0.02
let error_i = abs(supply - supply_final)
let outside_i = (error_i gt band_i) * (time ge t0)
let wake_ns = (vecmax(time * outside_i) - t0) * 1e9
if wake_ns lt 0
  let wake_ns = 0
end
if vecmax(error_i * in_tail) gt (band_i / 2)
  let wake_ns = (t_end - t0) * 1e9
end

* pad within 1 percent of its change
let pad_off = vecmax(v(pad) * in_off)
let band = abs(pad_final - pad_off) * 0.01
if band lt 0.2m
  let band = 0.2m
end
let error = abs(v(pad) - pad_final)
let outside = (error gt band) * (time ge t0)
let settle_ns = (vecmax(time * outside) - t0) * 1e9
if settle_ns lt 0
  let settle_ns = 0
end
if vecmax(error * in_tail) gt (band / 2)
  let settle_ns = (t_end - t0) * 1e9
end

let tail_high = vecmax(v(pad) * in_tail + (1 - in_tail) * -1e3)
let tail_low = -vecmax(-v(pad) * in_tail + (1 - in_tail) * -1e3)
let osc_pp_mv = (tail_high - tail_low) * 1e3
let p_active_mw = op1.p_active_mw
let i_port_ma = op1.i_port_ma
print i_pd_ua wake_ns settle_ns osc_pp_mv p_active_mw i_port_ma

* waveforms around the wake-up
let index = vector(length(time))
let first = vecmax(index * (time le (t0 - 500n)))
let last = vecmin(index + (time lt (t0 + 1u)) * length(time))
let time_from_en = time[first,last] - t0
let pad_voltage = v(pad)[first,last]
let supply_current = supply[first,last]
setscale time_from_en
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt pad_voltage supply_current
.endc

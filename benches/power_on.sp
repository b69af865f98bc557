.include "$ROOT/benches/environment.sp"
.param tcross = {tramp * 3.0 / vdd}
.param tstop = {max(tcross + 4u, tramp + 2u)}
.csparam tcross = {tcross}
.csparam tstop = {tstop}

* port follows the supply and is at its level before VDD reaches 3.0 V
vport pin 0 dc {vpad} pwl(0 0 {tpad} {vpad})

.options method=gear
.save v(pad) i(vvdd)

.control
set num_threads=1

* final state with the bias running
op

tran 1n $&tstop 0 2n
let supply_final = -op1.i(vvdd)
let t0 = tcross
let t_end = tstop
let supply = -i(vvdd)
let band = abs(supply_final) * 0.02
let error = abs(supply - supply_final)
let outside = (error gt band) * (time ge t0)
let settle_us = (vecmax(time * outside) - t0) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let in_tail = time ge (t_end - 200n)
if vecmax(error * in_tail) gt (band / 2)
  let settle_us = (t_end - t0) * 1e6
end
print settle_us
.endc

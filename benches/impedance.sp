.include "$ROOT/benches/environment.sp"

* port
vport pin 0 dc {vpad} ac 1

* The extractions hold pieces of metal that only capacitors join to the circuit, and at ss, -40 C
* and 3.0 V the operating point failed to converge at some points. 1 Tohm from every node to ground
* gives each a dc path and draws at most 3.6 pA from any node.
.options rshunt=1e12

.control
set num_threads=1
op
ac dec 40 10meg 1g
let zpad = v(pad)/(-i(vport))
let s11 = (zpad - 50)/(zpad + 50)
echo "! odenic pad S11 from benches/zin.sp, port 50 ohm, reference load included" > zin.s1p
echo "# Hz S RI R 50" >> zin.s1p
set appendwrite
set wr_singlescale
option numdgt=12
wrdata zin.s1p s11
.endc

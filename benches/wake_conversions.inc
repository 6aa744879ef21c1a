* The wake decks' measurements once pd has fallen at released_at: the first reset release (start_us), the
* analog wake of the nodes that a conversion needs settled, and the bitstreams of the two conversions,
* the first at +0.3 V and the second, for the zero code, at 0 V.
meas tran started when v(xmacro.rst)=0.6 fall=1
let start_us = (started - released_at) * 1e6
echo "start_us = $&start_us"

let bias1 = v(xmacro.xmod.ib1)
let bias2 = v(xmacro.xmod.ib2)
let cm1 = (v(xmacro.xmod.u1p) + v(xmacro.xmod.u1n)) / 2
let cm2 = (v(xmacro.xmod.u2p) + v(xmacro.xmod.u2n)) / 2
let control1 = v(xmacro.xmod.xint1.xcore.vctl)
let control2 = v(xmacro.xmod.xint2.vctl)
let final_time = started - 10n
.include analog_wake.inc

compose inputs values 0.3 0
let decisions = 64
.include conversions.inc
rusage traniter tranpoints accept rejected

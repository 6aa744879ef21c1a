Analog wake on known waveforms: cm2 settles last, 4.09 us after release
vbias1 b1 0 pwl(0 0.8 5.5u 0.8 5.51u 0.75)
vbias2 b2 0 0.5
vcm1 c1 0 pwl(0 0.65 7.3u 0.65 7.31u 0.6)
vcm2 c2 0 pwl(0 0.602 9.35u 0.602 9.36u 0.6)
vcontrol1 c4 0 pwl(0 0.32 8.15u 0.32 8.16u 0.31)
vcontrol2 c3 0 pwl(0 0.3 6.2u 0.3 6.21u 0.3005)
.control
tran 10n 12u
let released_at = 5u
let final_time = 11.09u
let bias1 = v(b1)
let bias2 = v(b2)
let cm1 = v(c1)
let cm2 = v(c2)
let control1 = v(c4)
let control2 = v(c3)
.include analog_wake.inc
.endc
.end

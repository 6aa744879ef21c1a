Magrest first conversion after power-down release, start held high
.include macro.inc

* pd falls at 5 us; the first conversion is at +0.3 V and the second, for the zero code, at 0 V
vpd pd_src 0 pwl(0 {dvdd} 5u {dvdd} 5.001u 0)
vstart start_src 0 {dvdd}
vin vindiff 0 pwl(0 0.3 49.85u 0.3 49.86u 0)

.save v(xmacro.xmod.u1p) v(xmacro.xmod.u1n) v(xmacro.xmod.u2p) v(xmacro.xmod.u2n)
.save v(xmacro.xmod.ib1) v(xmacro.xmod.ib2) v(xmacro.xmod.xint1.xcore.vctl) v(xmacro.xmod.xint2.vctl)

.control
tran 10n 83.2u uic
let released_at = 5u
.include wake_conversions.inc
.endc
.end

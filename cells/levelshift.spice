* Level shifter from dvdd into vdd
.subckt levelshift in out outb dvdd vdd vss

* input complement, on dvdd
XMin inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMip inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u

* pull-downs
* Six times the pull-ups' width, so a gate at 1.08 V still flips the latch against pull-ups on 1.32 V
* with slow NMOS and fast PMOS at -40 C.
XMna outb in vss vss sg13_lv_nmos w=1.2u l=0.13u
XMnb out inb vss vss sg13_lv_nmos w=1.2u l=0.13u

* cross-coupled pull-ups
XMpa outb out vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMpb out outb vdd vdd sg13_lv_pmos w=0.2u l=0.13u
.ends levelshift

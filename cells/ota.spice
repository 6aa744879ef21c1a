* Folded-cascode OTA, NMOS input
.subckt ota inp inn outp outn vctl vbcm ibias pd pdb vdd vss params: k=1

* Mirrors are ratioed by finger count with equal fingers, because narrow-width
* effects in sg13_lv move a 1 um finger's current density by tens of percent.
* k scales the core by finger count, so it must give whole fingers (1 and 1/4 do).

* input pair, 4 x 5u/1u, long and wide for flicker noise, gm/ID near 20 at tt
XMinp foldn inp tail vss sg13_lv_nmos w={5u*floor(4*k+0.5)} l=1u ng={floor(4*k+0.5)}
XMinn foldp inn tail vss sg13_lv_nmos w={5u*floor(4*k+0.5)} l=1u ng={floor(4*k+0.5)}
* tail, 20 fingers at 1 uA each for IB = 2 uA
XMtail tail vbn vss vss sg13_lv_nmos w={1u*floor(20*k+0.5)} l=1u ng={floor(20*k+0.5)}

* folding sources, 20 uA each, which leaves about 10 uA in each cascode
* We keep them as large as the tail, because a smaller source lets the slewing side's cascode
* cut off and leaves that output only its sink current.
XMsrcp foldp ibias vdd vdd sg13_lv_pmos w={2u*floor(20*k+0.5)} l=1u ng={floor(20*k+0.5)}
XMsrcn foldn ibias vdd vdd sg13_lv_pmos w={2u*floor(20*k+0.5)} l=1u ng={floor(20*k+0.5)}
* PMOS cascodes at 0.7u, because 0.5u lost 1 dB of gain and 1u lost 10 deg of phase
XMcasp outp vcp foldp vdd sg13_lv_pmos w={2u*floor(8*k+0.5)} l=0.7u ng={floor(8*k+0.5)}
XMcasn outn vcp foldn vdd sg13_lv_pmos w={2u*floor(8*k+0.5)} l=0.7u ng={floor(8*k+0.5)}

* cascoded sinks, gates on the common-mode control
* 3u long, because NMOS output resistance is poor at the 0.25 V we can give them
* and the sinks carry half the tail
XMcnp outp vcn sinkp vss sg13_lv_nmos w={1u*floor(8*k+0.5)} l=3u ng={floor(8*k+0.5)}
XMcnn outn vcn sinkn vss sg13_lv_nmos w={1u*floor(8*k+0.5)} l=3u ng={floor(8*k+0.5)}
XMsinkp sinkp vctl vss vss sg13_lv_nmos w={1u*floor(16*k+0.5)} l=3u ng={floor(16*k+0.5)}
XMsinkn sinkn vctl vss vss sg13_lv_nmos w={1u*floor(16*k+0.5)} l=3u ng={floor(16*k+0.5)}

* bias from ibias
XMdiode ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMmirn vbn ibias vdd vdd sg13_lv_pmos w=2u l=1u
XMbn vbn vbn vss vss sg13_lv_nmos w=1u l=1u
* vbcm, one sink finger at about the sinks' own current density
XMmircm vbcm ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMbcm vbcm vbcm vss vss sg13_lv_nmos w=1u l=3u
* vcn, a narrow long diode that leaves about 0.25 V across the sinks
XMmircn vcn ibias vdd vdd sg13_lv_pmos w=2u l=2u
XMbcn vcn vcn vss vss sg13_lv_nmos w=0.15u l=7u
* vcp, leaves about 0.2 V across the folding sources
XMmircp vcp vbn vss vss sg13_lv_nmos w=1u l=2u
XMbcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=3u

* power-down clamps
XMpdbias ibias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpdcp vcp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpdbn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdcm vbcm pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdcn vcn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ota

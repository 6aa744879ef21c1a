* Folded-cascode OTA, NMOS input
.subckt ota inp inn outp outn vctl vbcm ibias pd pdb vdd vss params: k=1

* Mirrors are ratioed by finger count with equal fingers of 4 um or more, because narrow-width
* effects in sg13_lv move a 1 um finger's current density by tens of percent.
* k scales the core by finger count and rounds to whole fingers. The bias references are not scaled.

* input pair, two 10u/1u fingers a side, long and wide for flicker noise, gm/ID near 20 at tt
XMinp foldn inp tail vss sg13_lv_nmos w={10u*floor(2*k+0.5)} l=1u ng={floor(2*k+0.5)}
XMinn foldp inn tail vss sg13_lv_nmos w={10u*floor(2*k+0.5)} l=1u ng={floor(2*k+0.5)}
* tail, five fingers at the reference's 4 uA, 20 uA at tt
XMtail tail vbn vss vss sg13_lv_nmos w={4u*floor(5*k+0.5)} l=1u ng={floor(5*k+0.5)}

* folding sources, five 8u fingers a side at 4 uA, as large as the tail
* A source smaller than the tail lets the slewing side's cascode cut off and leaves that output
* only its sink current.
XMsrcp foldp vbp vdd vdd sg13_lv_pmos w={8u*floor(5*k+0.5)} l=1u ng={floor(5*k+0.5)}
XMsrcn foldn vbp vdd vdd sg13_lv_pmos w={8u*floor(5*k+0.5)} l=1u ng={floor(5*k+0.5)}
* PMOS cascodes at 0.7u, because 0.5u lost 1 dB of gain and 1u lost 10 deg of phase
XMcasp outp vcp foldp vdd sg13_lv_pmos w={4u*floor(4*k+0.5)} l=0.7u ng={floor(4*k+0.5)}
XMcasn outn vcp foldn vdd sg13_lv_pmos w={4u*floor(4*k+0.5)} l=0.7u ng={floor(4*k+0.5)}

* cascoded sinks, gates on the common-mode control
* Wide and 2u long, so their saturation voltage stays low at the fast corner, where the bias
* current is 1.7 times that at tt and the output must still swing 0.15 V a side below vcm.
XMcnp outp vcn sinkp vss sg13_lv_nmos w={6u*floor(3*k+0.5)} l=2u ng={floor(3*k+0.5)}
XMcnn outn vcn sinkn vss sg13_lv_nmos w={6u*floor(3*k+0.5)} l=2u ng={floor(3*k+0.5)}
XMsinkp sinkp vctl vss vss sg13_lv_nmos w={6u*floor(5*k+0.5)} l=2u ng={floor(5*k+0.5)}
XMsinkn sinkn vctl vss vss sg13_lv_nmos w={6u*floor(5*k+0.5)} l=2u ng={floor(5*k+0.5)}

* references from ibias
XMdiode ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u
XMmirn vbn ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMbn vbn vbn vss vss sg13_lv_nmos w=4u l=1u
XMmirp vbp vbn vss vss sg13_lv_nmos w=4u l=1u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u
* vbcm, one sink finger at ibias, which is exactly a sink finger's current (sources less half the
* tail, five fingers at ibias a side), so the CMFB settles the outputs at vcm
XMmircm vbcm ibias vdd vdd sg13_lv_pmos w=4u l=1u
XMbcm vbcm vbcm vss vss sg13_lv_nmos w=6u l=2u
* vcn, a narrow diode whose threshold follows the sinks' saturation voltage across the corners
* better than a wide diode, a triode replica or an rppd drop did (design failure notes)
XMmircn vcn ibias vdd vdd sg13_lv_pmos w=4u l=1u
XMbcn vcn vcn vss vss sg13_lv_nmos w=0.5u l=3u
* vcp, leaves about 0.15 V of margin across the folding sources
XMmircp vcp vbn vss vss sg13_lv_nmos w=1u l=2u
XMbcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=5u

* power-down clamps
XMpdbias ibias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpdbp vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpdcp vcp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpdbn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdcm vbcm pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpdcn vcn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends ota

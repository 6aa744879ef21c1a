* The tight reference of make accuracy: ngspice's own truncation-error tolerance (xtrtol 1) and a tenfold
* tighter reltol. A second .options card does not override xtrtol in ngspice 45 (the first one's value
* stands), so the reference sets both in a control block that runs before the deck's own.
.control
option reltol=1e-4 xtrtol=1
.endc

.subckt disc_core VDD VSS INP INN TRIM2 TRIM1 TRIM0 NBIAS OUTP OUTN
* pre drives the lattice and the quad gates, the lagged signal drives the rf pair
xallpass VDD VSS INP INN TRIM2 TRIM1 TRIM0 NBIAS APP APN allpass
xgilbert VDD VSS INP INN APP APN NBIAS OUTP OUTN gilbert

* estimated wire loads between the lattice and the rf pair
cw_app APP VSS 10f
cw_apn APN VSS 10f
.ends disc_core

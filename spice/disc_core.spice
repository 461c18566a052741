.subckt disc_core VDD VSS INP INN TRIM2 TRIM1 TRIM0 TRIMH NBIAS OUTP OUTN
* pre drives the lattice and the quad gates, the lagged signal drives the rf pair
xallpass VDD VSS INP INN TRIM2 TRIM1 TRIM0 TRIMH NBIAS APP APN allpass
xgilbert VDD VSS INP INN APP APN NBIAS OUTP OUTN gilbert
.ends disc_core

* ophfsk_rx: the analog receive chain, drawn as one hard macro
* the lattice and the multiplier are instantiated here rather than through disc_core, so that the
* lattice outputs APP and APN, which the trim search probes, are nets of this level in the schematic
* and in the flat extraction alike; the wiring between the cells comes from the extraction
.subckt ophfsk_rx VDD VSS INP INN IBIAS CLK TRIM2 TRIM1 TRIM0 TRIMH DATA
xbias VDD VSS IBIAS NBIAS VCMI bias
xpre VDD VSS INP INN VCMI NBIAS PREP PREN preamp
* pre drives the lattice and the quad gates, the lagged signal drives the rf pair
xlattice VDD VSS PREP PREN TRIM2 TRIM1 TRIM0 TRIMH NBIAS APP APN allpass
xmultiplier VDD VSS PREP PREN APP APN NBIAS MIXP MIXN gilbert
xfilter VSS MIXP MIXN BBP BBN bbfilter
* the 100 MHz tone drives MIXP below MIXN and must read as 1
xslicer VDD VSS BBN BBP CLK DATA slicer
.ends ophfsk_rx

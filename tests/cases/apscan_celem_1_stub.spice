* the ports of apscan_celem_1 only: the bad-input tests stop before ngspice reads it
.subckt apscan_celem_1 A B Z VDD VSS
.ends

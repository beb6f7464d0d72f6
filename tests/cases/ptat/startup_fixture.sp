* A stand-in for ptat whose IREF follows the supply through a first-order lag (1 Mohm and the
* capacitance the test writes in place of {C}), for the startup bench's own tests.
.subckt ptat VDD VSS IREF RB
RF VDD F 1meg
CF F VSS {C}
BI IREF VSS I=100n*v(F)/1.2
* the nets that the bench's nodeset names
RG G VSS 1meg
RN1 N1 VSS 1meg
RD1 D1 VSS 1meg
RD2 D2 VSS 1meg
RRT RTOP VSS 1meg
RP P VSS 1meg
RX X VSS 1meg
.ends ptat

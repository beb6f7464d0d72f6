* mirrors: written by scripts/klvs.py cdl from build/views/netlist/mirrors.spice; do not edit by hand.
* 43 dummies left out (d, g, s and b on one net): the kit's deck purges them from the layout.
.subckt mirrors VDD VSS PIN PI01 PI03 PID PIG PIB PNREF NIN NF3A NF3B NC2 NC4
* mirp: sg13_lv_pmos mirror 1:1:1:1:1:1:1 (PI01 PI03 PID PIG PIB PNREF), input PIN (diode), unit 27.6u / 2u, two fingers a unit
MPIN_1a PIN PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPIN_1b PIN PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPI01_1a PI01 PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPI01_1b PI01 PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPI03_1a PI03 PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPI03_1b PI03 PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPID_1a PID PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPID_1b PID PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPIG_1a PIG PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPIG_1b PIG PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPIB_1a PIB PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPIB_1b PIB PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPNREF_1a PNREF PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
MPNREF_1b PNREF PIN VDD VDD sg13_lv_pmos w=13.8u l=2u ng=1 m=1
* mirp: 21 dummies, every terminal on VDD
* mirn: sg13_lv_nmos mirror 1:1:1:2:4 (NF3A NF3B NC2 NC4), input NIN (diode), unit 21.2u / 8u, two fingers a unit
MNIN_1a NIN NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNIN_1b NIN NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNF3A_1a NF3A NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNF3A_1b NF3A NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNF3B_1a NF3B NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNF3B_1b NF3B NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC2_1a NC2 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC2_1b NC2 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC2_2a NC2 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC2_2b NC2 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_1a NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_1b NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_2a NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_2b NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_3a NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_3b NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_4a NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
MNC4_4b NC4 NIN VSS VSS sg13_lv_nmos w=10.6u l=8u ng=1 m=1
* mirn: 22 dummies, every terminal on VSS
.ends mirrors

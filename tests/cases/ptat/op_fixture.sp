* A stand-in for ptat with its inner nets held by sources, for the op bench's own tests: the
* test writes the voltages in place of the names in braces.
.subckt ptat VDD VSS IREF RB
VD1 D1 VSS {D1}
VD2 D2 VSS {D2}
VRT RTOP VSS {RTOP}
VP P VSS {P}
VDO DO VSS {DO}
VN1 N1 VSS {N1}
VG G VSS {G}
IREF IREF VSS 100n
RX X VSS 1meg
XM1_1 D1 G M1_s1 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XM1_2 M1_s1 G M1_s2 VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XM1_3 M1_s2 G VSS VSS sg13_lv_nmos w=10u l=1u ng=1 m=1
XR1_1 RTOP RB VSS rppd w=0.5u l=20u b=0
XMSU_1 P VSS G VSS sg13_lv_nmos w=0.4u l=0.3u ng=1 m=1
.ends ptat

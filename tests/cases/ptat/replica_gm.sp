* gm of lowpass1's XM3 by central difference at {ID} A, its drain {SHIFT} V above its gate: three
* 8.5 um / 1 um segments, bulk on the source, for the gmr bench's own test
VG RG 0 0
EVD RD RX RG 0 1
VSH RX 0 {SHIFT}
VM RD RDD 0
XA_1 RDD RG XA_s1 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XA_2 XA_s1 RG XA_s2 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XA_3 XA_s2 RG 0 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1

* the same stack with its drain held, for the difference
VG2 GB 0 0
VD2 DB 0 0.3
XB_1 DB GB XB_s1 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XB_2 XB_s1 GB XB_s2 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1
XB_3 XB_s2 GB 0 0 sg13_lv_nmos w=8.5u l=1u ng=1 m=1

.control
dc VG -0.2 0.5 0.1m
meas dc vgs_at when i(vm)={ID}
let vd_at = vgs_at + {SHIFT}
alter vd2 dc = $&vd_at
* a few points either side: the first point of a sweep is solved more loosely
let vg_lo = vgs_at - 2m
let vg_hi = vgs_at + 2m
dc VG2 $&vg_lo $&vg_hi 0.5m
let id_b = -i(vd2)
let gm_fd = (id_b[5] - id_b[3])/1m
print gm_fd
.endc
.end

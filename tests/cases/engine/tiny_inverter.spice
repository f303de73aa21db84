* Made-up two-device inverter for the cache key tests. It is never simulated.
.subckt tiny_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB pfet w=0.84 l=0.15
X1 Y A VGND VNB nfet
+ w=0.42 l=0.15
.ends

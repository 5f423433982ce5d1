* hand-written stage for the ammeter insertion: kit devices, a continuation line and a subcircuit of its own
.subckt stage rf_in out ibias vdd vss
XCN rf_in sn cap_cmim w=57.7e-6 l=57.7e-6 m=1
XRN sn vss vss rppd w=4e-6
+ l=7.43e-6 m=1 b=0
XMN1 dn1 ngate sn vss sg13_lv_nmos w=90u l=0.13u ng=15 m=1
XMP2 out pcas dn1 dn1 sg13_lv_pmos w=20u l=0.13u ng=6 m=1
XD1 vdd rf_in vss diodevdd_2kv m=1
XCPAD rf_in vss cparasitic C=65f
XLOAD out vss load
rbias ngate ibias 10k
.ends stage

.subckt load top bottom
r1 top bottom 1k
.ends load

* hand-worked current split: 100 ohm to ground, and 10 pF on to the out port
.subckt split in out vss
r1 in vss 100
xc1 in out cap_plain c=10p
.ends split

.subckt cap_plain plus minus c=1p
c1 plus minus {c}
.ends cap_plain

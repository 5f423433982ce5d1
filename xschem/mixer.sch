v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {about 1.2 pF, blocks the lnta level, small bottom plate} 115 -170 0 0 0.15 0.15 {}
T {estimated bottom-plate and wire load, 1.2 pF plate} -85 -100 0 0 0.15 0.15 {}
T {estimated wire load, switches placed against C1} 275 -190 0 0 0.15 0.15 {}
T {Ron about 145 ohm at ss_cold, narrow for C_rf} 828 -62 0 0 0.15 0.15 {}
T {about 1 pF, keeps most of the LO swing} 635 -8 0 0 0.15 0.15 {}
T {about 6.6k, RC under 10 ns} 555 -116 0 0 0.15 0.15 {}
T {estimated wire load} 475 -8 0 0 0.15 0.15 {}
T {Ron about 145 ohm at ss_cold, narrow for C_rf} 2372 -62 0 1 0.15 0.15 {}
T {about 1 pF, keeps most of the LO swing} 2675 -8 0 0 0.15 0.15 {}
T {about 6.6k, RC under 10 ns} 2765 -116 0 0 0.15 0.15 {}
T {estimated wire load} 2535 -8 0 0 0.15 0.15 {}
T {Ron about 145 ohm at ss_cold, narrow for C_rf} 1172 -62 0 1 0.15 0.15 {}
T {about 1 pF, keeps most of the LO swing} 1475 -8 0 0 0.15 0.15 {}
T {about 6.6k, RC under 10 ns} 1565 -116 0 0 0.15 0.15 {}
T {estimated wire load} 1335 -8 0 0 0.15 0.15 {}
T {Ron about 145 ohm at ss_cold, narrow for C_rf} 2028 -62 0 0 0.15 0.15 {}
T {about 1 pF, keeps most of the LO swing} 1835 -8 0 0 0.15 0.15 {}
T {about 6.6k, RC under 10 ns} 1755 -116 0 0 0.15 0.15 {}
T {estimated wire load} 1675 -8 0 0 0.15 0.15 {}
N -300 -170 -100 -170 {}
N -100 -170 100 -170 {}
N 100 -230 100 -300 {}
N 260 -270 260 -300 {}
N 820 -130 820 -300 {}
N 820 -100 900 -100 {}
N 780 -100 620 -100 {}
N 620 -100 540 -100 {}
N 540 -100 460 -100 {}
N 620 -70 620 -100 {}
N 540 -130 540 -100 {}
N 460 -70 460 -100 {}
N 820 -70 820 250 {}
N 820 250 2900 250 {}
N 2380 -130 2380 -300 {}
N 2380 -100 2300 -100 {}
N 2420 -100 2520 -100 {}
N 2520 -100 2660 -100 {}
N 2660 -100 2750 -100 {}
N 2660 -70 2660 -100 {}
N 2750 -130 2750 -100 {}
N 2520 -70 2520 -100 {}
N 2380 -70 2380 100 {}
N 2380 100 2900 100 {}
N 1180 -130 1180 -300 {}
N 1180 -100 1100 -100 {}
N 1220 -100 1320 -100 {}
N 1320 -100 1460 -100 {}
N 1460 -100 1550 -100 {}
N 1460 -70 1460 -100 {}
N 1550 -130 1550 -100 {}
N 1320 -70 1320 -100 {}
N 1180 -70 1180 200 {}
N 1180 200 2900 200 {}
N 2020 -130 2020 -300 {}
N 2020 -100 2100 -100 {}
N 1980 -100 1820 -100 {}
N 1820 -100 1740 -100 {}
N 1740 -100 1660 -100 {}
N 1820 -70 1820 -100 {}
N 1740 -130 1740 -100 {}
N 1660 -70 1660 -100 {}
N 2020 -70 2020 150 {}
N 2020 150 2900 150 {}
N 100 -300 260 -300 {}
N 260 -300 820 -300 {}
N 820 -300 1180 -300 {}
N 1180 -300 2020 -300 {}
N 2020 -300 2380 -300 {}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=C1 model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -100 -140 0 0 {name=C2 model=cparasitic C=8.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 -240 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M1 l=0.13u w=9.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -40 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 540 -160 0 0 {name=R1 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 460 -40 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 1 {name=M2 l=0.13u w=9.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2660 -40 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2750 -160 0 0 {name=R2 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 2520 -40 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 1 {name=M3 l=0.13u w=9.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 -40 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1550 -160 0 0 {name=R3 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1320 -40 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M4 l=0.13u w=9.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1820 -40 0 0 {name=C7 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1740 -160 0 0 {name=R4 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1660 -40 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -100 -110 3 0 {name=l1 lab=vss}
C {lab_pin.sym} 260 -210 3 0 {name=l2 lab=vss}
C {lab_pin.sym} 100 -300 1 0 {name=l3 lab=rfnode}
C {lab_pin.sym} 900 -100 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 460 -100 1 0 {name=l5 lab=g0}
C {lab_pin.sym} 620 -10 3 0 {name=l6 lab=lo_0}
C {lab_pin.sym} 540 -190 1 0 {name=l7 lab=lo_bias}
C {lab_pin.sym} 460 -10 3 0 {name=l8 lab=vss}
C {lab_pin.sym} 2300 -100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 2480 -100 1 0 {name=l10 lab=g90}
C {lab_pin.sym} 2660 -10 3 0 {name=l11 lab=lo_90}
C {lab_pin.sym} 2750 -190 1 0 {name=l12 lab=lo_bias}
C {lab_pin.sym} 2520 -10 3 0 {name=l13 lab=vss}
C {lab_pin.sym} 1100 -100 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1280 -100 1 0 {name=l15 lab=g180}
C {lab_pin.sym} 1460 -10 3 0 {name=l16 lab=lo_180}
C {lab_pin.sym} 1550 -190 1 0 {name=l17 lab=lo_bias}
C {lab_pin.sym} 1320 -10 3 0 {name=l18 lab=vss}
C {lab_pin.sym} 2100 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1660 -100 1 0 {name=l20 lab=g270}
C {lab_pin.sym} 1820 -10 3 0 {name=l21 lab=lo_270}
C {lab_pin.sym} 1740 -190 1 0 {name=l22 lab=lo_bias}
C {lab_pin.sym} 1660 -10 3 0 {name=l23 lab=vss}
C {iopin.sym} -300 -170 0 1 {name=p1 lab=rf}
C {iopin.sym} -300 60 0 1 {name=p2 lab=lo_0}
C {iopin.sym} -300 95 0 1 {name=p3 lab=lo_90}
C {iopin.sym} -300 130 0 1 {name=p4 lab=lo_180}
C {iopin.sym} -300 165 0 1 {name=p5 lab=lo_270}
C {iopin.sym} -300 200 0 1 {name=p6 lab=lo_bias}
C {iopin.sym} 2900 250 0 0 {name=p7 lab=if_ip}
C {iopin.sym} 2900 200 0 0 {name=p8 lab=if_in}
C {iopin.sym} 2900 100 0 0 {name=p9 lab=if_qp}
C {iopin.sym} 2900 150 0 0 {name=p10 lab=if_qn}
C {iopin.sym} -300 235 0 1 {name=p11 lab=vss}

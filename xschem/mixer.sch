v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rfnode}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rf}
T {about 1.2 pF, blocks the lnta level, small bottom plate} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 0 0 0 {name=C2 model=cparasitic C=8.5f spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=rf}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vss}
T {estimated bottom-plate and wire load, 1.2 pF plate} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=rfnode}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
T {estimated wire load, switches placed against C1} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M1 l=0.13u w=17u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=rfnode}
C {lab_pin.sym} 760 0 0 0 {name=l8 lab=g0}
C {lab_pin.sym} 800 30 0 1 {name=l9 lab=if_ip}
C {lab_pin.sym} 800 0 0 1 {name=l10 lab=vss}
T {Ron 150 ohm at ss_hot, against C_rf} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l11 lab=g0}
C {lab_pin.sym} 0 270 0 0 {name=l12 lab=lo_0}
T {about 1 pF, keeps most of the LO swing} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 240 0 0 {name=R1 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 210 0 0 {name=l13 lab=lo_bias}
C {lab_pin.sym} 260 270 0 0 {name=l14 lab=g0}
T {about 6.6k, RC under 10 ns} 200 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 240 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l15 lab=g0}
C {lab_pin.sym} 520 270 0 0 {name=l16 lab=vss}
T {estimated wire load} 460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=M2 l=0.13u w=17u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l17 lab=rfnode}
C {lab_pin.sym} 760 240 0 0 {name=l18 lab=g90}
C {lab_pin.sym} 800 270 0 1 {name=l19 lab=if_qp}
C {lab_pin.sym} 800 240 0 1 {name=l20 lab=vss}
T {Ron 150 ohm at ss_hot, against C_rf} 720 290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l21 lab=g90}
C {lab_pin.sym} 0 510 0 0 {name=l22 lab=lo_90}
T {about 1 pF, keeps most of the LO swing} -60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 480 0 0 {name=R2 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 450 0 0 {name=l23 lab=lo_bias}
C {lab_pin.sym} 260 510 0 0 {name=l24 lab=g90}
T {about 6.6k, RC under 10 ns} 200 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l25 lab=g90}
C {lab_pin.sym} 520 510 0 0 {name=l26 lab=vss}
T {estimated wire load} 460 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M3 l=0.13u w=17u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l27 lab=rfnode}
C {lab_pin.sym} 760 480 0 0 {name=l28 lab=g180}
C {lab_pin.sym} 800 510 0 1 {name=l29 lab=if_in}
C {lab_pin.sym} 800 480 0 1 {name=l30 lab=vss}
T {Ron 150 ohm at ss_hot, against C_rf} 720 530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l31 lab=g180}
C {lab_pin.sym} 0 750 0 0 {name=l32 lab=lo_180}
T {about 1 pF, keeps most of the LO swing} -60 770 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 720 0 0 {name=R3 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 690 0 0 {name=l33 lab=lo_bias}
C {lab_pin.sym} 260 750 0 0 {name=l34 lab=g180}
T {about 6.6k, RC under 10 ns} 200 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 720 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l35 lab=g180}
C {lab_pin.sym} 520 750 0 0 {name=l36 lab=vss}
T {estimated wire load} 460 770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=M4 l=0.13u w=17u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l37 lab=rfnode}
C {lab_pin.sym} 760 720 0 0 {name=l38 lab=g270}
C {lab_pin.sym} 800 750 0 1 {name=l39 lab=if_qn}
C {lab_pin.sym} 800 720 0 1 {name=l40 lab=vss}
T {Ron 150 ohm at ss_hot, against C_rf} 720 770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C7 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l41 lab=g270}
C {lab_pin.sym} 0 990 0 0 {name=l42 lab=lo_270}
T {about 1 pF, keeps most of the LO swing} -60 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 960 0 0 {name=R4 w=0.5e-6 l=12.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 930 0 0 {name=l43 lab=lo_bias}
C {lab_pin.sym} 260 990 0 0 {name=l44 lab=g270}
T {about 6.6k, RC under 10 ns} 200 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l45 lab=g270}
C {lab_pin.sym} 520 990 0 0 {name=l46 lab=vss}
T {estimated wire load} 460 1010 0 0 0.15 0.15 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rf}
C {iopin.sym} -300 30 0 0 {name=p2 lab=lo_0}
C {iopin.sym} -300 60 0 0 {name=p3 lab=lo_90}
C {iopin.sym} -300 90 0 0 {name=p4 lab=lo_180}
C {iopin.sym} -300 120 0 0 {name=p5 lab=lo_270}
C {iopin.sym} -300 150 0 0 {name=p6 lab=lo_bias}
C {iopin.sym} -300 180 0 0 {name=p7 lab=if_ip}
C {iopin.sym} -300 210 0 0 {name=p8 lab=if_in}
C {iopin.sym} -300 240 0 0 {name=p9 lab=if_qp}
C {iopin.sym} -300 270 0 0 {name=p10 lab=if_qn}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vss}

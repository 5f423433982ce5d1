v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {long L for mirror accuracy} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ibias_lnta}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {1:1, 10 uA to the lnta} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=ibias_bb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {3:1, 30 uA to the baseband} 460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=pref}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {half unit, 5 uA to the pmos mirror} 720 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=pref}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=pref}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {wide for low overdrive} 980 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=2u w=112u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pref}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=chan}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {with M9, 10 uA in M8} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M7 l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=pref}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vgate}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vdd}
T {low overdrive, headroom at ss_cold} -60 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=M8 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l29 lab=chan}
C {lab_pin.sym} 240 240 0 0 {name=l30 lab=chan}
C {lab_pin.sym} 280 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 240 0 1 {name=l32 lab=vss}
T {TIA M3 replica, 1/20 width} 200 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M9 l=0.13u w=320u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l33 lab=vgate}
C {lab_pin.sym} 500 240 0 0 {name=l34 lab=vgate}
C {lab_pin.sym} 540 270 0 1 {name=l35 lab=chan}
C {lab_pin.sym} 540 240 0 1 {name=l36 lab=vss}
T {switch replica, low density for headroom} 460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=M10 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l37 lab=vdrop}
C {lab_pin.sym} 760 240 0 0 {name=l38 lab=vgate}
C {lab_pin.sym} 800 270 0 1 {name=l39 lab=vsense}
C {lab_pin.sym} 800 240 0 1 {name=l40 lab=vss}
T {enable, off with iref} 720 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=M11 l=2u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l41 lab=vsense}
C {lab_pin.sym} 1020 240 0 0 {name=l42 lab=vsense}
C {lab_pin.sym} 1060 270 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1060 240 0 1 {name=l44 lab=vss}
T {wide for a small VGS} 980 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M12 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l45 lab=lo_bias}
C {lab_pin.sym} 1280 240 0 0 {name=l46 lab=vsense}
C {lab_pin.sym} 1320 270 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 240 0 1 {name=l48 lab=vss}
T {1:3 copy of the supply current} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R1 w=0.5e-6 l=624e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 0 510 0 0 {name=l50 lab=vdrop}
T {sets the supply-tracking current} -60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 480 0 0 {name=R2 w=0.5e-6 l=521e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 450 0 0 {name=l51 lab=vgate}
C {lab_pin.sym} 260 510 0 0 {name=l52 lab=lo_bias}
T {drop of vdd/4} 200 530 0 0 0.15 0.15 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 30 0 0 {name=p2 lab=ibias_lnta}
C {iopin.sym} -300 60 0 0 {name=p3 lab=ibias_bb}
C {iopin.sym} -300 90 0 0 {name=p4 lab=lo_bias}
C {iopin.sym} -300 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}

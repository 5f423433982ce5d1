v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1:1, 10 uA to the biquad} -92 238 0 0 0.15 0.15 {}
T {long L for mirror accuracy} 128 238 0 0 0.15 0.15 {}
T {1:1, 10 uA to the lnta} 328 238 0 0 0.15 0.15 {}
T {3:1, 30 uA to the baseband} 528 238 0 0 0.15 0.15 {}
T {half unit, 5 uA to the pmos mirror} 728 238 0 0 0.15 0.15 {}
T {wide for low overdrive} 728 -252 0 0 0.15 0.15 {}
T {with M9, 10 uA in M8} 928 -252 0 0 0.15 0.15 {}
T {low overdrive, headroom at ss_cold} 1128 -252 0 0 0.15 0.15 {}
T {TIA M3 replica, 1/20 width} 928 238 0 0 0.15 0.15 {}
T {switch replica, low density for headroom} 1128 78 0 0 0.15 0.15 {}
T {enable, off with iref} 1528 78 0 0 0.15 0.15 {}
T {wide for a small VGS} 1528 238 0 0 0.15 0.15 {}
T {1:3 copy of the supply current} 1728 238 0 0 0.15 0.15 {}
T {sets the supply-tracking current} 1535 -246 0 0 0.15 0.15 {}
T {drop of vdd/4} 1735 104 0 0 0.15 0.15 {}
N -100 200 -100 230 {}
N -100 230 -100 300 {}
N -140 200 -160 200 {}
N -160 200 -160 120 {}
N -100 170 -100 60 {}
N 120 200 120 230 {}
N 120 230 120 300 {}
N 80 200 60 200 {}
N 60 200 60 120 {}
N 320 200 320 230 {}
N 320 230 320 300 {}
N 280 200 260 200 {}
N 260 200 260 120 {}
N 520 200 520 230 {}
N 520 230 520 300 {}
N 480 200 460 200 {}
N 460 200 460 120 {}
N 720 200 720 230 {}
N 720 230 720 300 {}
N 680 200 660 200 {}
N 660 200 660 120 {}
N -300 120 -160 120 {}
N -160 120 60 120 {}
N 60 120 120 120 {}
N 120 120 260 120 {}
N 260 120 460 120 {}
N 460 120 660 120 {}
N 120 170 120 120 {}
N 320 170 320 60 {}
N 520 170 520 60 {}
N 720 -290 720 -320 {}
N 720 -320 720 -380 {}
N 680 -290 660 -290 {}
N 660 -290 660 -210 {}
N 920 -290 920 -320 {}
N 920 -320 920 -380 {}
N 880 -290 860 -290 {}
N 860 -290 860 -210 {}
N 1120 -290 1120 -320 {}
N 1120 -320 1120 -380 {}
N 1080 -290 1060 -290 {}
N 1060 -290 1060 -210 {}
N 660 -210 720 -210 {}
N 720 -210 860 -210 {}
N 860 -210 1060 -210 {}
N 720 -260 720 -210 {}
N 720 -210 720 170 {}
N 920 200 920 230 {}
N 920 230 920 300 {}
N 880 200 860 200 {}
N 860 200 860 140 {}
N 860 140 920 140 {}
N 920 -260 920 100 {}
N 920 100 920 140 {}
N 920 140 920 170 {}
N 1080 40 1060 40 {}
N 1060 40 1060 -20 {}
N 1060 -20 1120 -20 {}
N 1120 -260 1120 -50 {}
N 1120 -50 1120 -20 {}
N 1120 -20 1120 10 {}
N 1120 70 1120 100 {}
N 1120 100 920 100 {}
N 1120 40 1200 40 {}
N 1120 -50 1460 -50 {}
N 1460 -50 1460 40 {}
N 1460 40 1480 40 {}
N 1520 40 1600 40 {}
N 1520 200 1520 230 {}
N 1520 230 1520 300 {}
N 1480 200 1460 200 {}
N 1460 200 1460 140 {}
N 1460 140 1520 140 {}
N 1520 70 1520 140 {}
N 1520 140 1520 170 {}
N 1720 200 1720 230 {}
N 1720 230 1720 300 {}
N 1680 200 1660 200 {}
N 1660 200 1660 140 {}
N 1660 140 1520 140 {}
N 1520 -320 1520 -380 {}
N 1520 -260 1520 -100 {}
N 1520 -100 1520 10 {}
N 1720 90 1720 130 {}
N 1720 130 1720 170 {}
N 1720 130 1900 130 {}
N -300 -380 -100 -380 {}
N -100 -380 720 -380 {}
N 720 -380 920 -380 {}
N 920 -380 1120 -380 {}
N 1120 -380 1520 -380 {}
N -300 300 -100 300 {}
N -100 300 120 300 {}
N 120 300 320 300 {}
N 320 300 520 300 {}
N 520 300 720 300 {}
N 720 300 920 300 {}
N 920 300 1520 300 {}
N 1520 300 1720 300 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 200 0 0 {name=M13 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M3 l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -290 0 0 {name=M5 l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -290 0 0 {name=M6 l=2u w=112u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -290 0 0 {name=M7 l=2u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M8 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 40 0 0 {name=M9 l=0.13u w=320u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=M10 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M11 l=2u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M12 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1520 -290 0 0 {name=R1 w=0.5e-6 l=624e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1720 60 0 0 {name=R2 w=0.5e-6 l=521e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 60 1 0 {name=l1 lab=ibias_lnta}
C {lab_pin.sym} 520 60 1 0 {name=l2 lab=ibias_bb}
C {lab_pin.sym} 1200 40 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 920 40 0 0 {name=l4 lab=chan}
C {lab_pin.sym} 1120 -120 0 0 {name=l5 lab=vgate}
C {lab_pin.sym} 720 -60 0 0 {name=l6 lab=pref}
C {lab_pin.sym} 1600 40 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1520 110 0 1 {name=l8 lab=vsense}
C {lab_pin.sym} 1520 -100 0 0 {name=l9 lab=vdrop}
C {lab_pin.sym} 1720 30 1 0 {name=l10 lab=vgate}
C {lab_pin.sym} -100 60 1 0 {name=l11 lab=ibias_bq}
C {iopin.sym} -300 120 0 1 {name=p1 lab=iref}
C {iopin.sym} 1900 190 0 0 {name=p2 lab=ibias_lnta}
C {iopin.sym} 1900 220 0 0 {name=p3 lab=ibias_bb}
C {iopin.sym} 1900 130 0 0 {name=p4 lab=lo_bias}
C {iopin.sym} -300 -380 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p6 lab=vss}
C {iopin.sym} 1900 250 0 0 {name=p7 lab=ibias_bq}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {joined to the other TIA's chain} -1690 175 0 0 0.15 0.15 {}
T {termination, 0.57 V VSG at ss_cold} -1528 -162 0 1 0.15 0.15 {}
T {10 uA copy} -1272 -162 0 0 0.15 0.15 {}
T {1 um lifts VGS, margin at ff_hot} -1288 238 0 1 0.15 0.15 {}
T {10 uA for the M4 diode, as MB2} -1072 238 0 0 0.15 0.15 {}
T {one M4 finger} -1072 -162 0 0 0.15 0.15 {}
T {2.5 uA into the replica, quarter of MB2} -872 238 0 0 0.15 0.15 {}
T {replica of the load drops} -865 -126 0 0 0.15 0.15 {}
T {nine of the halved load units} -872 -42 0 0 0.15 0.15 {}
T {10 uA loop tail, as MB2} 1088 258 0 0 0.15 0.15 {}
T {narrow and 1 um, VGS gives the pair its margin} 828 118 0 0 0.15 0.15 {}
T {narrow and 1 um, VGS gives the pair its margin} 1088 118 0 0 0.15 0.15 {}
T {matches the sense pair} 1348 118 0 0 0.15 0.15 {}
T {short: gate pole far above the crossover; wide: low VSG, margin for MAR} 812 -162 0 1 0.15 0.15 {}
T {balances the pair} 1332 -162 0 1 0.15 0.15 {}
T {copies the sense current} 1028 -162 0 0 0.15 0.15 {}
T {copies the reference-side current} 1548 -162 0 0 0.15 0.15 {}
T {dense 1 um diode, margin at ff_hot} 1532 258 0 1 0.15 0.15 {}
T {half, triples the loop transconductance} 1748 258 0 0 0.15 0.15 {}
T {dense 1 um diode lifts cmfb for MNE} 1928 258 0 0 0.15 0.15 {}
T {61 kohm lag: above 2 MHz cmfb's impedance falls to 70 %, so the loop crosses below its excess phase} 2135 160 0 0 0.15 0.15 {}
T {the lag's capacitor, one CINP unit} 2135 250 0 0 0.15 0.15 {}
T {L of 2 um keeps gm4 below gm3} -128 -162 0 1 0.15 0.15 {}
T {70 um lifts the input for M5 margin} -128 88 0 1 0.15 0.15 {}
T {wide, lowers its gate for M4 margin} -388 -12 0 1 0.15 0.15 {}
T {two thirds of M5D, 1.8 uA for low noise} -372 238 0 0 0.15 0.15 {}
T {RF sink, dominant boost pole} -555 175 0 1 0.15 0.15 {}
T {L of 2 um keeps gm4 below gm3} 128 -162 0 0 0.15 0.15 {}
T {70 um lifts the input for M5 margin} 128 88 0 0 0.15 0.15 {}
T {wide, lowers its gate for M4 margin} 388 -12 0 0 0.15 0.15 {}
T {two thirds of M5D, 1.8 uA for low noise} 372 238 0 1 0.15 0.15 {}
T {RF sink, dominant boost pole} 555 175 0 0 0.15 0.15 {}
N -1520 -200 -1520 -230 {}
N -1520 -230 -1520 -300 {}
N -1480 -200 -1460 -200 {}
N -1460 -200 -1320 -200 {}
N -1520 -170 -1520 -130 {}
N -1520 -130 -1460 -130 {}
N -1460 -130 -1460 -200 {}
N -1700 -130 -1520 -130 {}
N -1280 -200 -1280 -230 {}
N -1280 -230 -1280 -300 {}
N -1280 -170 -1280 140 {}
N -1280 140 -1280 170 {}
N -1280 200 -1280 230 {}
N -1280 230 -1280 300 {}
N -1240 200 -1220 200 {}
N -1220 200 -1120 200 {}
N -1280 140 -1220 140 {}
N -1220 140 -1220 200 {}
N -1080 200 -1080 230 {}
N -1080 230 -1080 300 {}
N -1080 -200 -1080 -230 {}
N -1080 -230 -1080 -300 {}
N -1120 -200 -1140 -200 {}
N -1140 -200 -1140 -130 {}
N -1140 -130 -1080 -130 {}
N -1080 -170 -1080 -130 {}
N -1080 -130 -1080 170 {}
N -880 200 -880 230 {}
N -880 230 -880 300 {}
N -920 200 -940 200 {}
N -880 -200 -880 -300 {}
N -880 -140 -880 -110 {}
N -920 -80 -940 -80 {}
N -940 -80 -940 -30 {}
N -940 -30 -880 -30 {}
N -880 -50 -880 -30 {}
N -880 -30 -880 50 {}
N -880 50 -880 170 {}
N -880 -80 -800 -80 {}
N 1080 220 1080 250 {}
N 1080 250 1080 300 {}
N 1040 220 1020 220 {}
N 780 80 760 80 {}
N 820 80 900 80 {}
N 820 110 820 150 {}
N 1040 80 1020 80 {}
N 1080 80 1160 80 {}
N 1080 110 1080 150 {}
N 1300 80 1280 80 {}
N 1340 80 1420 80 {}
N 1340 110 1340 150 {}
N 820 150 1080 150 {}
N 1080 150 1340 150 {}
N 1080 150 1080 190 {}
N 820 -200 820 -230 {}
N 820 -230 820 -300 {}
N 1340 -200 1340 -230 {}
N 1340 -230 1340 -300 {}
N 1020 -200 1020 -230 {}
N 1020 -230 1020 -300 {}
N 1540 -200 1540 -230 {}
N 1540 -230 1540 -300 {}
N 860 -200 880 -200 {}
N 880 -200 980 -200 {}
N 820 -170 820 -130 {}
N 820 -130 820 0 {}
N 820 0 820 50 {}
N 820 -130 880 -130 {}
N 880 -130 880 -200 {}
N 1080 50 1080 0 {}
N 1080 0 820 0 {}
N 1020 -170 1020 -120 {}
N 1380 -200 1400 -200 {}
N 1400 -200 1500 -200 {}
N 1340 -170 1340 -130 {}
N 1340 -130 1340 50 {}
N 1340 -130 1400 -130 {}
N 1400 -130 1400 -200 {}
N 1540 220 1540 250 {}
N 1540 250 1540 300 {}
N 1740 220 1740 250 {}
N 1740 250 1740 300 {}
N 1920 220 1920 250 {}
N 1920 250 1920 300 {}
N 2120 190 2120 220 {}
N 2120 280 2120 300 {}
N 1540 -170 1540 150 {}
N 1540 150 1540 190 {}
N 1580 220 1600 220 {}
N 1600 220 1700 220 {}
N 1540 150 1600 150 {}
N 1600 150 1600 220 {}
N 1740 190 1740 100 {}
N 1740 100 1920 100 {}
N 1920 100 2120 100 {}
N 2120 100 2120 130 {}
N 1920 190 1920 150 {}
N 1920 150 1920 100 {}
N 1880 220 1860 220 {}
N 1860 220 1860 150 {}
N 1860 150 1920 150 {}
N -120 -200 -120 -230 {}
N -120 -230 -120 -300 {}
N -160 -200 -180 -200 {}
N -120 50 -120 80 {}
N -120 80 -120 300 {}
N -120 -170 -120 -50 {}
N -120 -50 -120 20 {}
N -340 -50 -120 -50 {}
N -380 -50 -460 -50 {}
N -380 -80 -380 -250 {}
N -380 -20 -380 50 {}
N -380 50 -380 110 {}
N -380 110 -380 170 {}
N -380 50 -160 50 {}
N -380 200 -380 230 {}
N -380 230 -380 300 {}
N -420 200 -440 200 {}
N -380 110 -540 110 {}
N -540 170 -540 300 {}
N 120 -200 120 -230 {}
N 120 -230 120 -300 {}
N 160 -200 180 -200 {}
N 120 50 120 80 {}
N 120 80 120 300 {}
N 120 -170 120 -50 {}
N 120 -50 120 20 {}
N 340 -50 120 -50 {}
N 380 -50 460 -50 {}
N 380 -80 380 -250 {}
N 380 -20 380 50 {}
N 380 50 380 110 {}
N 380 110 380 170 {}
N 380 50 160 50 {}
N 380 200 380 230 {}
N 380 230 380 300 {}
N 420 200 440 200 {}
N 380 110 540 110 {}
N 540 170 540 300 {}
N -1700 -300 -1520 -300 {}
N -1520 -300 -1280 -300 {}
N -1280 -300 -1080 -300 {}
N -1080 -300 -880 -300 {}
N -880 -300 -120 -300 {}
N -120 -300 120 -300 {}
N 120 -300 820 -300 {}
N 820 -300 1020 -300 {}
N 1020 -300 1340 -300 {}
N 1340 -300 1540 -300 {}
N -1700 300 -1280 300 {}
N -1280 300 -1080 300 {}
N -1080 300 -880 300 {}
N -880 300 -540 300 {}
N -540 300 -380 300 {}
N -380 300 -120 300 {}
N -120 300 120 300 {}
N 120 300 380 300 {}
N 380 300 540 300 {}
N 540 300 1080 300 {}
N 1080 300 1540 300 {}
N 1540 300 1740 300 {}
N 1740 300 1920 300 {}
N 1920 300 2120 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -200 0 1 {name=MB0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 -200 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 200 0 1 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 200 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -200 0 0 {name=MB4 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 200 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -880 -170 0 0 {name=RR w=0.5e-6 l=21.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -80 0 0 {name=MR2 l=1.0u w=49.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 220 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MAP l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 80 0 0 {name=MAN l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 80 0 0 {name=MAR l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 1 {name=MPA l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -200 0 1 {name=MPB l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPC l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -200 0 0 {name=MPD l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 1 {name=MND l=1u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 220 0 0 {name=MNE l=1u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 220 0 0 {name=M5D l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2120 160 0 0 {name=RC w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2120 250 0 0 {name=CM model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2120 205 0 1 {name=l32 lab=lag}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 50 0 0 {name=M3P l=1u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -200 0 0 {name=M4P l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -50 0 1 {name=M1P l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M5P l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -540 140 0 0 {name=CINP model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 50 0 1 {name=M3N l=1u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 1 {name=M4N l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -50 0 0 {name=M1N l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 1 {name=M5N l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 140 0 0 {name=CINN model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1280 0 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} -1080 0 0 1 {name=l2 lab=pload}
C {lab_pin.sym} -940 200 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} -880 -125 0 0 {name=l4 lab=sref}
C {lab_pin.sym} -880 50 0 1 {name=l5 lab=vref}
C {lab_pin.sym} -800 -80 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 760 80 0 0 {name=l8 lab=out_p}
C {lab_pin.sym} 900 80 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1020 80 0 0 {name=l10 lab=out_n}
C {lab_pin.sym} 1160 80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1280 80 0 0 {name=l12 lab=vref}
C {lab_pin.sym} 1420 80 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1200 150 3 0 {name=l14 lab=tail}
C {lab_pin.sym} 950 0 1 0 {name=l15 lab=sense}
C {lab_pin.sym} 1020 -120 0 1 {name=l16 lab=cmfb}
C {lab_pin.sym} 1340 0 0 0 {name=l17 lab=refside}
C {lab_pin.sym} 1540 0 0 1 {name=l18 lab=nsub}
C {lab_pin.sym} 1980 100 1 0 {name=l19 lab=cmfb}
C {lab_pin.sym} -180 -200 0 0 {name=l20 lab=pload}
C {lab_pin.sym} -120 -110 0 1 {name=l21 lab=boost_p}
C {lab_pin.sym} -460 -50 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -380 -250 0 0 {name=l23 lab=out_p}
C {lab_pin.sym} -440 200 0 0 {name=l24 lab=cmfb}
C {lab_pin.sym} -460 110 1 0 {name=l25 lab=in_p}
C {lab_pin.sym} 180 -200 0 1 {name=l26 lab=pload}
C {lab_pin.sym} 120 -110 0 0 {name=l27 lab=boost_n}
C {lab_pin.sym} 460 -50 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 380 -250 0 1 {name=l29 lab=out_n}
C {lab_pin.sym} 440 200 0 1 {name=l30 lab=cmfb}
C {lab_pin.sym} 460 110 1 0 {name=l31 lab=in_n}
C {iopin.sym} -1700 20 0 1 {name=p1 lab=in_p}
C {iopin.sym} -1700 55 0 1 {name=p2 lab=in_n}
C {iopin.sym} 2350 20 0 0 {name=p3 lab=out_p}
C {iopin.sym} 2350 55 0 0 {name=p4 lab=out_n}
C {iopin.sym} -1700 -130 0 1 {name=p5 lab=ibias}
C {iopin.sym} -1700 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1700 300 0 1 {name=p7 lab=vss}
C {iopin.sym} -1700 90 0 1 {name=p8 lab=nbias}
C {iopin.sym} -1700 125 0 1 {name=p9 lab=pload}
C {iopin.sym} -1700 160 0 1 {name=p10 lab=vref}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MB0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd}
T {termination, 0.57 V VSG at ss_cold} 230 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 440 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd}
T {10 uA copy} 490 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 700 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {1 um lifts VGS, margin at ff_hot} 750 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=l13 lab=pload}
C {lab_pin.sym} 960 100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {10 uA for the M4 diode, as MB2} 1010 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MB4 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l18 lab=pload}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=pload}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd}
T {one M4 finger} 1270 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=vref}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {2.5 uA into the replica, quarter of MB2} 1530 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=RR w=0.5e-6 l=21.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1760 130 0 0 {name=l26 lab=sref}
T {replica of the load drops} 1790 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 0 {name=MR2 l=1.0u w=49.5u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 70 0 0 {name=l27 lab=sref}
C {lab_pin.sym} 2000 100 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 2040 130 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 2040 100 0 0 {name=l30 lab=vdd}
T {nine of the halved load units} 2050 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MT l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 180 320 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 220 350 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l34 lab=vss}
T {10 uA loop tail, as MB2} 230 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 320 0 0 {name=MAP l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l35 lab=sense}
C {lab_pin.sym} 440 320 0 0 {name=l36 lab=out_p}
C {lab_pin.sym} 480 350 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 480 320 0 0 {name=l38 lab=vss}
T {narrow and 1 um, VGS gives the pair its margin} 490 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MAN l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l39 lab=sense}
C {lab_pin.sym} 700 320 0 0 {name=l40 lab=out_n}
C {lab_pin.sym} 740 350 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 740 320 0 0 {name=l42 lab=vss}
T {narrow and 1 um, VGS gives the pair its margin} 750 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=MAR l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l43 lab=refside}
C {lab_pin.sym} 960 320 0 0 {name=l44 lab=vref}
C {lab_pin.sym} 1000 350 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1000 320 0 0 {name=l46 lab=vss}
T {matches the sense pair} 1010 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 320 0 0 {name=MPA l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l48 lab=sense}
C {lab_pin.sym} 1260 350 0 0 {name=l49 lab=sense}
C {lab_pin.sym} 1260 320 0 0 {name=l50 lab=vdd}
T {wide 2 um mirror, low VSG for the sense pair} 1270 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MPB l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1480 320 0 0 {name=l52 lab=refside}
C {lab_pin.sym} 1520 350 0 0 {name=l53 lab=refside}
C {lab_pin.sym} 1520 320 0 0 {name=l54 lab=vdd}
T {balances the pair} 1530 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 320 0 0 {name=MPC l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 290 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1740 320 0 0 {name=l56 lab=sense}
C {lab_pin.sym} 1780 350 0 0 {name=l57 lab=cmfb}
C {lab_pin.sym} 1780 320 0 0 {name=l58 lab=vdd}
T {copies the sense current} 1790 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 320 0 0 {name=MPD l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2000 320 0 0 {name=l60 lab=refside}
C {lab_pin.sym} 2040 350 0 0 {name=l61 lab=nsub}
C {lab_pin.sym} 2040 320 0 0 {name=l62 lab=vdd}
T {copies the reference-side current} 2050 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MND l=1u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 0 {name=l63 lab=nsub}
C {lab_pin.sym} 180 540 0 0 {name=l64 lab=nsub}
C {lab_pin.sym} 220 570 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 220 540 0 0 {name=l66 lab=vss}
T {dense 1 um diode, margin at ff_hot} 230 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 540 0 0 {name=MNE l=1u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l67 lab=cmfb}
C {lab_pin.sym} 440 540 0 0 {name=l68 lab=nsub}
C {lab_pin.sym} 480 570 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 480 540 0 0 {name=l70 lab=vss}
T {half, triples the loop transconductance} 490 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=M5D l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 700 540 0 0 {name=l72 lab=cmfb}
C {lab_pin.sym} 740 570 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 740 540 0 0 {name=l74 lab=vss}
T {dense 1 um diode lifts cmfb for MNE} 750 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 980 540 0 0 {name=CM model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 510 0 0 {name=l75 lab=cmfb}
C {lab_pin.sym} 980 570 0 0 {name=l76 lab=vss}
T {small, keeps the loop fast} 1010 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 540 0 0 {name=M3P l=1u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 510 0 0 {name=l77 lab=boost_p}
C {lab_pin.sym} 1220 540 0 0 {name=l78 lab=in_p}
C {lab_pin.sym} 1260 570 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1260 540 0 0 {name=l80 lab=vss}
T {70 um lifts the input for M5 margin} 1270 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=M4P l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1480 540 0 0 {name=l82 lab=pload}
C {lab_pin.sym} 1520 570 0 0 {name=l83 lab=boost_p}
C {lab_pin.sym} 1520 540 0 0 {name=l84 lab=vdd}
T {L of 2 um keeps gm4 below gm3} 1530 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 540 0 0 {name=M1P l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 510 0 0 {name=l85 lab=out_p}
C {lab_pin.sym} 1740 540 0 0 {name=l86 lab=boost_p}
C {lab_pin.sym} 1780 570 0 0 {name=l87 lab=in_p}
C {lab_pin.sym} 1780 540 0 0 {name=l88 lab=vss}
T {wide, lowers its gate for M4 margin} 1790 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 540 0 0 {name=M5P l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 510 0 0 {name=l89 lab=in_p}
C {lab_pin.sym} 2000 540 0 0 {name=l90 lab=cmfb}
C {lab_pin.sym} 2040 570 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2040 540 0 0 {name=l92 lab=vss}
T {two thirds of M5D, 1.8 uA for low noise} 2050 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 760 0 0 {name=CINP model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 730 0 0 {name=l93 lab=in_p}
C {lab_pin.sym} 200 790 0 0 {name=l94 lab=vss}
T {RF sink, dominant boost pole} 230 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=M3N l=1u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 0 {name=l99 lab=boost_n}
C {lab_pin.sym} 960 760 0 0 {name=l100 lab=in_n}
C {lab_pin.sym} 1000 790 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1000 760 0 0 {name=l102 lab=vss}
T {70 um lifts the input for M5 margin} 1010 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 760 0 0 {name=M4N l=2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 760 0 0 {name=l104 lab=pload}
C {lab_pin.sym} 1260 790 0 0 {name=l105 lab=boost_n}
C {lab_pin.sym} 1260 760 0 0 {name=l106 lab=vdd}
T {L of 2 um keeps gm4 below gm3} 1270 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 760 0 0 {name=M1N l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l107 lab=out_n}
C {lab_pin.sym} 1480 760 0 0 {name=l108 lab=boost_n}
C {lab_pin.sym} 1520 790 0 0 {name=l109 lab=in_n}
C {lab_pin.sym} 1520 760 0 0 {name=l110 lab=vss}
T {wide, lowers its gate for M4 margin} 1530 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 760 0 0 {name=M5N l=1u w=0.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 730 0 0 {name=l111 lab=in_n}
C {lab_pin.sym} 1740 760 0 0 {name=l112 lab=cmfb}
C {lab_pin.sym} 1780 790 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1780 760 0 0 {name=l114 lab=vss}
T {two thirds of M5D, 1.8 uA for low noise} 1790 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2020 760 0 0 {name=CINN model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2020 730 0 0 {name=l115 lab=in_n}
C {lab_pin.sym} 2020 790 0 0 {name=l116 lab=vss}
T {RF sink, dominant boost pole} 2050 805 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 30 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 60 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 90 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 120 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vss}

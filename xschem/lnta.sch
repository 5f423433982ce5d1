v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad ESD} 25 -32 0 0 0.15 0.15 {}
T {pad ESD} 125 92 0 0 0.15 0.15 {}
T {estimated pad capacitance} 275 92 0 0 0.15 0.15 {}
T {5 pF RF coupling} 575 162 0 0 0.15 0.15 {}
T {5 pF RF coupling} 575 -180 0 0 0.15 0.15 {}
T {NMOS feed, sets the stack current, edge of triode at ss_hot} 815 344 0 0 0.15 0.15 {}
T {PMOS feed, level loop actuator, wide for low vdss} 815 -296 0 0 0.15 0.15 {}
T {gm for input match with no bias shunt} 808 218 0 0 0.15 0.15 {}
T {cascode, short, width traded against C_rf} 808 108 0 0 0.15 0.15 {}
T {cascode, width traded against C_rf} 808 -72 0 0 0.15 0.15 {}
T {gm for input match, drain C sets MP2 noise} 808 -182 0 0 0.15 0.15 {}
T {estimated wire load} 1015 -212 0 0 0.15 0.15 {}
T {estimated wire load} 975 302 0 0 0.15 0.15 {}
T {estimated wire load, cascodes against the coupling cap} 1095 215 0 0 0.15 0.15 {}
T {15 kohm DC load} 1255 104 0 0 0.15 0.15 {}
T {sense divider, short for C_rf} 1415 104 0 0 0.15 0.15 {}
T {sense divider, short for C_rf} 1415 244 0 0 0.15 0.15 {}
T {termination, 0.57 V VSG at ss_cold} -28 738 0 1 0.15 0.15 {}
T {10 uA copy} 188 738 0 0 0.15 0.15 {}
T {long NMOS reference, wide so MB7 runs at low vdss} 172 1338 0 1 0.15 0.15 {}
T {long NMOS mirror} 388 1338 0 0 0.15 0.15 {}
T {wide for low saturation voltage} 448 738 0 0 0.15 0.15 {}
T {replica current, wide for headroom under ncas} 628 738 0 0 0.15 0.15 {}
T {cascode gate step, MN1 and MN2 margins near equal at ss_hot} 635 884 0 0 0.15 0.15 {}
T {1/35 of MN1} 628 1038 0 0 0.15 0.15 {}
T {sn level: feed drop plus its vds} 635 1144 0 0 0.15 0.15 {}
T {RF ground} 795 990 0 0 0.15 0.15 {}
T {RF ground} 955 870 0 0 0.15 0.15 {}
T {sp level: feed drop plus its vds} 1175 704 0 0 0.15 0.15 {}
T {1/80 of MP1} 1168 798 0 0 0.15 0.15 {}
T {cascode gate step, MP1 and MB7 margins equal at ss_hot} 1175 924 0 0 0.15 0.15 {}
T {replica and cascode step current, wide for low vdss} 1168 1338 0 0 0.15 0.15 {}
T {RF ground} 1455 690 0 0 0.15 0.15 {}
T {vdd/2 reference} 1635 704 0 0 0.15 0.15 {}
T {vdd/2 reference} 1635 824 0 0 0.15 0.15 {}
T {reference decoupling} 1835 810 0 0 0.15 0.15 {}
T {OTA reference string} 2025 704 0 0 0.15 0.15 {}
T {OTA reference string} 2025 844 0 0 0.15 0.15 {}
T {OTA reference string} 2025 984 0 0 0.15 0.15 {}
T {OTA reference string} 2025 1124 0 0 0.15 0.15 {}
T {OTA tail, wide for low vdss} 2608 738 0 0 0.15 0.15 {}
T {degeneration for low gm} 2435 874 0 0 0.15 0.15 {}
T {degeneration for low gm} 2795 874 0 0 0.15 0.15 {}
T {input pair} 2428 958 0 0 0.15 0.15 {}
T {input pair} 2772 958 0 1 0.15 0.15 {}
T {OTA load} 2428 1338 0 0 0.15 0.15 {}
T {OTA load} 2772 1338 0 1 0.15 0.15 {}
T {OTA output sink} 2172 1338 0 1 0.15 0.15 {}
T {OTA output mirror} 3028 1338 0 0 0.15 0.15 {}
T {OTA output mirror} 3012 738 0 1 0.15 0.15 {}
T {OTA output source} 3228 738 0 0 0.15 0.15 {}
T {weak off pull} 3365 704 0 0 0.15 0.15 {}
T {weak off pull} 3365 824 0 0 0.15 0.15 {}
T {dominant loop pole} 3615 712 0 0 0.15 0.15 {}
T {loop zero} 3615 824 0 0 0.15 0.15 {}
T {RF ground} 3865 712 0 0 0.15 0.15 {}
T {0.055 V drop, g R_s about 0.9, more drop would cost MN1 its vds} 915 404 0 0 0.15 0.15 {}
T {0.055 V drop, g R_s about 0.7, more drop would cost MP1 its vds} 935 -362 0 0 0.15 0.15 {}
T {estimated bottom plate of CN} 1055 302 0 0 0.15 0.15 {}
T {estimated bottom plate of CP} 1095 -212 0 0 0.15 0.15 {}
T {NMOS feed replica current} 4008 738 0 0 0.15 0.15 {}
T {1/30 of the NMOS feed} 4008 1038 0 0 0.15 0.15 {}
T {30 times the feed resistor} 4015 1104 0 0 0.15 0.15 {}
T {gate filter} 4175 854 0 0 0.15 0.15 {}
T {RF ground} 4175 954 0 0 0.15 0.15 {}
T {PMOS feed replica current} 4408 1338 0 0 0.15 0.15 {}
T {1/30 of the PMOS feed} 4408 798 0 0 0.15 0.15 {}
T {30 times the feed resistor} 4415 664 0 0 0.15 0.15 {}
T {CG gate filter} 4615 784 0 0 0.15 0.15 {}
T {RF ground} 4775 664 0 0 0.15 0.15 {}
N 0 -30 0 0 {}
N 0 -90 0 -400 {}
N -30 -60 -60 -60 {}
N 100 30 100 0 {}
N 70 60 40 60 {}
N 100 90 100 400 {}
N 260 30 260 0 {}
N 260 90 260 400 {}
N -200 0 0 0 {}
N 0 0 100 0 {}
N 100 0 260 0 {}
N 260 0 420 0 {}
N 420 0 560 0 {}
N 560 0 560 100 {}
N 560 0 560 -100 {}
N 560 160 560 240 {}
N 560 240 800 240 {}
N 560 -160 560 -270 {}
N 560 -270 800 -270 {}
N 800 -310 800 -270 {}
N 800 -270 800 -250 {}
N 800 210 800 240 {}
N 800 240 800 270 {}
N 800 100 800 150 {}
N 800 -190 800 -140 {}
N 800 -80 800 0 {}
N 800 0 800 40 {}
N 800 -110 800 -140 {}
N 760 -220 740 -220 {}
N 760 -110 740 -110 {}
N 760 70 740 70 {}
N 760 180 740 180 {}
N 800 -220 880 -220 {}
N 800 70 880 70 {}
N 800 180 880 180 {}
N 800 -270 1000 -270 {}
N 1000 -210 1000 -190 {}
N 800 240 960 240 {}
N 960 300 960 400 {}
N 1080 90 1080 400 {}
N 1240 90 1240 120 {}
N 1400 90 1400 130 {}
N 1400 130 1400 170 {}
N 1400 230 1400 400 {}
N 800 0 1080 0 {}
N 1080 0 1240 0 {}
N 1240 0 1400 0 {}
N 1400 0 1700 0 {}
N 1080 0 1080 30 {}
N 1240 0 1240 30 {}
N 1400 0 1400 30 {}
N -20 700 -20 670 {}
N -20 670 -20 600 {}
N 20 700 40 700 {}
N 40 700 140 700 {}
N -20 730 -20 760 {}
N -20 760 40 760 {}
N 40 760 40 700 {}
N -200 760 -20 760 {}
N 180 700 180 670 {}
N 180 670 180 600 {}
N 180 730 180 1000 {}
N 180 1000 180 1240 {}
N 180 1240 180 1270 {}
N 180 1300 180 1330 {}
N 180 1330 180 1400 {}
N 220 1300 240 1300 {}
N 240 1300 340 1300 {}
N 180 1240 240 1240 {}
N 240 1240 240 1300 {}
N 380 1300 380 1330 {}
N 380 1330 380 1400 {}
N 380 700 380 670 {}
N 380 670 380 600 {}
N 420 700 440 700 {}
N 440 700 580 700 {}
N 380 730 380 760 {}
N 380 760 380 1000 {}
N 380 1000 380 1270 {}
N 380 760 440 760 {}
N 440 760 440 700 {}
N 620 700 620 670 {}
N 620 670 620 600 {}
N 620 730 620 760 {}
N 620 760 620 780 {}
N 620 780 620 810 {}
N 620 780 940 780 {}
N 940 780 940 810 {}
N 620 870 620 900 {}
N 620 900 620 920 {}
N 620 920 620 940 {}
N 620 940 620 970 {}
N 620 900 780 900 {}
N 780 900 780 930 {}
N 580 1000 560 1000 {}
N 560 1000 560 940 {}
N 560 940 620 940 {}
N 620 1000 700 1000 {}
N 620 1030 620 1070 {}
N 620 1130 620 1400 {}
N 780 990 780 1400 {}
N 940 870 940 1400 {}
N 1160 630 1160 600 {}
N 1160 690 1160 730 {}
N 1120 760 1100 760 {}
N 1100 760 1100 820 {}
N 1100 820 1160 820 {}
N 1160 760 1240 760 {}
N 1160 790 1160 820 {}
N 1160 820 1160 850 {}
N 1160 910 1160 1000 {}
N 1160 1000 1160 1270 {}
N 1160 1300 1160 1330 {}
N 1160 1330 1160 1400 {}
N 1120 1300 1100 1300 {}
N 1440 630 1440 600 {}
N 1440 690 1440 1000 {}
N 1440 1000 1160 1000 {}
N 1620 630 1620 600 {}
N 1620 690 1620 720 {}
N 1620 720 1620 750 {}
N 1620 720 1820 720 {}
N 1820 720 1820 735 {}
N 1820 735 1820 750 {}
N 1620 810 1620 1400 {}
N 1820 810 1820 1400 {}
N 2010 630 2010 600 {}
N 2010 690 2010 730 {}
N 2010 730 2010 770 {}
N 2010 830 2010 870 {}
N 2010 870 2010 910 {}
N 2010 970 2010 1010 {}
N 2010 1010 2010 1050 {}
N 2010 1110 2010 1400 {}
N 2600 700 2600 670 {}
N 2600 670 2600 600 {}
N 2560 700 2540 700 {}
N 2600 730 2600 780 {}
N 2420 780 2600 780 {}
N 2600 780 2780 780 {}
N 2420 780 2420 800 {}
N 2780 780 2780 800 {}
N 2420 860 2420 890 {}
N 2780 860 2780 890 {}
N 2380 920 2360 920 {}
N 2820 920 2840 920 {}
N 2420 920 2500 920 {}
N 2780 920 2700 920 {}
N 2420 1300 2420 1330 {}
N 2420 1330 2420 1400 {}
N 2780 1300 2780 1330 {}
N 2780 1330 2780 1400 {}
N 2180 1300 2180 1330 {}
N 2180 1330 2180 1400 {}
N 3020 1300 3020 1330 {}
N 3020 1330 3020 1400 {}
N 2420 950 2420 1100 {}
N 2420 1100 2420 1240 {}
N 2420 1240 2420 1270 {}
N 2420 1240 2340 1240 {}
N 2340 1240 2340 1300 {}
N 2220 1300 2340 1300 {}
N 2340 1300 2380 1300 {}
N 2780 950 2780 1100 {}
N 2780 1100 2780 1240 {}
N 2780 1240 2780 1270 {}
N 2780 1240 2860 1240 {}
N 2860 1240 2860 1300 {}
N 2820 1300 2860 1300 {}
N 2860 1300 2980 1300 {}
N 2180 1270 2180 1230 {}
N 3020 700 3020 670 {}
N 3020 670 3020 600 {}
N 3220 700 3220 670 {}
N 3220 670 3220 600 {}
N 3020 1270 3020 1000 {}
N 3020 1000 3020 760 {}
N 3020 760 3020 730 {}
N 3020 760 3080 760 {}
N 3080 760 3080 700 {}
N 3060 700 3080 700 {}
N 3080 700 3180 700 {}
N 3350 630 3350 600 {}
N 3350 690 3350 720 {}
N 3350 720 3350 750 {}
N 3600 630 3600 600 {}
N 3600 690 3600 750 {}
N 3850 630 3850 600 {}
N 3220 730 3220 1000 {}
N 3220 1000 3350 1000 {}
N 3350 1000 3600 1000 {}
N 3600 1000 3850 1000 {}
N 3850 1000 3850 690 {}
N 3350 810 3350 1000 {}
N 3600 810 3600 1000 {}
N -200 -400 0 -400 {}
N 0 -400 800 -400 {}
N -200 400 100 400 {}
N 100 400 260 400 {}
N 260 400 420 400 {}
N 420 400 800 400 {}
N 800 400 960 400 {}
N 960 400 1080 400 {}
N 1080 400 1400 400 {}
N -200 600 -20 600 {}
N -20 600 180 600 {}
N 180 600 380 600 {}
N 380 600 620 600 {}
N 620 600 1160 600 {}
N 1160 600 1440 600 {}
N 1440 600 1620 600 {}
N 1620 600 2010 600 {}
N 2010 600 2600 600 {}
N 2600 600 3020 600 {}
N 3020 600 3220 600 {}
N 3220 600 3350 600 {}
N 3350 600 3600 600 {}
N 3600 600 3850 600 {}
N -200 1400 180 1400 {}
N 180 1400 380 1400 {}
N 380 1400 620 1400 {}
N 620 1400 780 1400 {}
N 780 1400 940 1400 {}
N 940 1400 1160 1400 {}
N 1160 1400 1620 1400 {}
N 1620 1400 1820 1400 {}
N 1820 1400 2010 1400 {}
N 2010 1400 2180 1400 {}
N 2180 1400 2420 1400 {}
N 2420 1400 2780 1400 {}
N 2780 1400 3020 1400 {}
N 800 330 800 340 {}
N 960 240 1040 240 {}
N 1040 300 1040 330 {}
N 1000 -270 1080 -270 {}
N 1080 -210 1080 -190 {}
N 800 300 860 300 {}
N 760 300 740 300 {}
N 800 -340 860 -340 {}
N 760 -340 740 -340 {}
N 800 -400 920 -400 {}
N 920 -340 920 -320 {}
N 3850 600 4000 600 {}
N 4000 600 4400 600 {}
N 4400 600 4760 600 {}
N 3020 1400 4000 1400 {}
N 4000 1400 4160 1400 {}
N 4160 1400 4400 1400 {}
N 4000 600 4000 670 {}
N 4000 700 4000 670 {}
N 4000 730 4000 820 {}
N 4000 820 4000 880 {}
N 4000 880 4000 940 {}
N 4000 940 4000 970 {}
N 3960 1000 3940 1000 {}
N 3940 1000 3940 940 {}
N 3940 940 4000 940 {}
N 4000 1000 4080 1000 {}
N 4000 1030 4000 1070 {}
N 4000 1130 4000 1400 {}
N 4000 820 4160 820 {}
N 4160 880 4160 900 {}
N 4160 900 4160 920 {}
N 4160 900 4220 900 {}
N 4160 980 4160 1400 {}
N 4400 600 4400 630 {}
N 4400 690 4400 730 {}
N 4400 790 4400 820 {}
N 4400 820 4400 1000 {}
N 4400 1000 4400 1270 {}
N 4360 760 4340 760 {}
N 4340 760 4340 820 {}
N 4340 820 4400 820 {}
N 4400 760 4460 760 {}
N 4400 1000 4460 1000 {}
N 4400 1300 4400 1330 {}
N 4400 1330 4400 1400 {}
N 4600 720 4600 750 {}
N 4600 810 4600 900 {}
N 4600 900 4760 900 {}
N 4760 900 4760 690 {}
N 4760 600 4760 630 {}
C {sg13g2_pr/cap_cmim.sym} 560 130 0 0 {name=CN model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -130 2 1 {name=CP model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 180 0 0 {name=MN1 l=0.13u w=126u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 70 0 0 {name=MN2 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -110 0 0 {name=MP2 l=0.13u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -220 0 0 {name=MP1 l=0.13u w=154u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -60 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {sg13g2_pr/diodevss_2kv.sym} 100 60 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 60 0 0 {name=CPAD model=cparasitic C=65f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 60 0 0 {name=CWO model=cparasitic C=8f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 270 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1000 -240 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1240 60 0 0 {name=RO w=0.5e-6 l=28.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 660 0 0 {name=RM1 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 780 0 0 {name=RM2 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1820 780 0 0 {name=CREF model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2010 660 0 0 {name=RT1 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 800 0 0 {name=RT2 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 940 0 0 {name=RT3 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 1080 0 0 {name=RT4 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=RD1 w=0.5e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RD2 w=0.5e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 1 {name=MB0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 700 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 1 {name=MB2 l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MB3 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 1 {name=MB4 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MB5 l=1u w=68u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 840 0 0 {name=RS w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNR l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 1100 0 0 {name=RREP w=1e-6 l=86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 780 960 0 0 {name=CNG model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 840 0 0 {name=CNC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 660 0 0 {name=RPC w=0.5e-6 l=84e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 760 0 0 {name=MPC l=0.13u w=1.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 880 0 0 {name=RS2 w=0.5e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1300 0 0 {name=MB7 l=2u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 660 0 0 {name=CPC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 700 0 0 {name=MB6 l=1u w=25.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2420 830 0 0 {name=RDA w=0.5e-6 l=108.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2780 830 0 0 {name=RDB w=0.5e-6 l=108.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 920 0 0 {name=MA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 920 0 1 {name=MB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 1 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 1 {name=MNS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=MNC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 700 0 1 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 700 0 0 {name=MPS l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3350 780 0 0 {name=RL w=0.5e-6 l=506e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3350 660 0 0 {name=RLG w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3600 660 0 0 {name=CPG model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3600 780 0 0 {name=RZ w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3850 660 0 0 {name=CPR model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -60 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 40 60 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 800 125 0 0 {name=l3 lab=dn1}
C {lab_pin.sym} 800 -165 0 0 {name=l4 lab=dp1}
C {lab_pin.sym} 740 -220 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 740 -110 0 0 {name=l6 lab=pcas}
C {lab_pin.sym} 740 70 0 0 {name=l7 lab=ncas}
C {lab_pin.sym} 740 180 0 0 {name=l8 lab=ngate}
C {lab_pin.sym} 880 -220 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 880 70 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 880 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 680 -270 1 0 {name=l12 lab=sp}
C {lab_pin.sym} 680 240 3 0 {name=l13 lab=sn}
C {lab_pin.sym} 1000 -190 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 1240 120 3 0 {name=l15 lab=ref_mid}
C {lab_pin.sym} 1400 130 0 0 {name=l16 lab=out_tap}
C {lab_pin.sym} 950 0 1 0 {name=l17 lab=out}
C {lab_pin.sym} 180 1000 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 380 1000 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 620 760 0 0 {name=l20 lab=ncas}
C {lab_pin.sym} 620 920 0 0 {name=l21 lab=ngate}
C {lab_pin.sym} 700 1000 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 620 1050 0 0 {name=l23 lab=rep_s}
C {lab_pin.sym} 1160 710 0 0 {name=l24 lab=pc_s}
C {lab_pin.sym} 1240 760 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1160 835 0 1 {name=l26 lab=pc_g}
C {lab_pin.sym} 1160 1160 0 0 {name=l27 lab=pcas}
C {lab_pin.sym} 1100 1300 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1820 735 0 1 {name=l29 lab=ref_mid}
C {lab_pin.sym} 2010 730 0 0 {name=l30 lab=ref_1}
C {lab_pin.sym} 2010 870 0 0 {name=l31 lab=ref_2}
C {lab_pin.sym} 2010 1010 0 0 {name=l32 lab=ref_tap}
C {lab_pin.sym} 2540 700 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 2690 780 3 0 {name=l34 lab=ota_tail}
C {lab_pin.sym} 2420 875 0 0 {name=l35 lab=ota_sa}
C {lab_pin.sym} 2780 875 0 0 {name=l36 lab=ota_sb}
C {lab_pin.sym} 2360 920 0 0 {name=l37 lab=out_tap}
C {lab_pin.sym} 2840 920 0 1 {name=l38 lab=ref_tap}
C {lab_pin.sym} 2500 920 0 1 {name=l39 lab=ota_tail}
C {lab_pin.sym} 2700 920 0 0 {name=l40 lab=ota_tail}
C {lab_pin.sym} 2420 1100 0 1 {name=l41 lab=ota_da}
C {lab_pin.sym} 2780 1100 0 0 {name=l42 lab=ota_db}
C {lab_pin.sym} 2180 1230 1 0 {name=l43 lab=pfeed}
C {lab_pin.sym} 3020 1000 0 0 {name=l44 lab=ota_pd}
C {lab_pin.sym} 3350 720 0 1 {name=l45 lab=pfeed_ref}
C {lab_pin.sym} 3600 720 0 0 {name=l46 lab=pg_c}
C {lab_pin.sym} 3480 1000 3 0 {name=l47 lab=pfeed}
C {lab_pin.sym} -200 400 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -200 600 0 0 {name=l49 lab=vdd}
C {iopin.sym} -200 0 0 1 {name=p1 lab=rf_in}
C {iopin.sym} 1700 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 760 0 1 {name=p3 lab=ibias}
C {iopin.sym} -200 -400 0 1 {name=p4 lab=vdd}
C {iopin.sym} -200 1400 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MNF l=0.3u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 800 370 0 0 {name=RNS w=15e-6 l=7.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -340 0 0 {name=MPF l=0.3u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 -370 0 0 {name=RPS w=15e-6 l=7.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 300 0 0 {name=l101 lab=nfeed}
C {lab_pin.sym} 860 300 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 740 -340 0 0 {name=l103 lab=pfeed}
C {lab_pin.sym} 860 -340 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1040 270 0 0 {name=CPLN model=cparasitic C=24f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 -240 0 0 {name=CPLP model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 1040 330 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1080 -190 3 0 {name=l106 lab=vss}
C {lab_pin.sym} 800 -370 3 0 {name=l107 lab=pfs}
C {lab_pin.sym} 920 -320 1 0 {name=l108 lab=pfs}
C {lab_pin.sym} 800 340 0 1 {name=l109 lab=nfs}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 700 0 0 {name=MB8 l=1u w=78.7u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 1000 0 0 {name=MNFR l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4000 1100 0 0 {name=RNFR w=0.5e-6 l=7.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4160 850 0 0 {name=RNF w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4160 950 0 0 {name=CNF model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3960 700 0 0 {name=l110 lab=pb}
C {lab_pin.sym} 4080 1000 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4220 900 0 1 {name=l112 lab=nfeed}
C {lab_pin.sym} 4000 880 0 1 {name=l113 lab=nfeed_ref}
C {lab_pin.sym} 4000 1070 0 1 {name=l114 lab=nfeed_rs}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 1300 0 0 {name=MB9 l=2u w=7.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 760 0 0 {name=MPFR l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4400 660 0 0 {name=RPFR w=0.5e-6 l=7.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4360 1300 0 0 {name=l115 lab=nb}
C {lab_pin.sym} 4400 730 0 1 {name=l116 lab=pfeed_rs}
C {lab_pin.sym} 4460 760 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 4460 1000 0 1 {name=l118 lab=pfeed_ref}
C {sg13g2_pr/rppd.sym} 4600 780 0 0 {name=RLP w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4760 660 0 0 {name=CPGT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 720 0 0 {name=l119 lab=pc_g}
C {lab_pin.sym} 4600 900 0 0 {name=l120 lab=pgate}

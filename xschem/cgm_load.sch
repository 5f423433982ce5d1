v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two units, half current for low noise} -1278 -152 0 1 0.15 0.15 {}
T {one unit} -1028 -152 0 1 0.15 0.15 {}
T {one unit} -832 -152 0 0 0.15 0.15 {}
T {two units, half current for low noise} -582 -152 0 0 0.15 0.15 {}
T {degeneration} -1205 -246 0 0 0.15 0.15 {}
T {degeneration} -1005 -246 0 0 0.15 0.15 {}
T {degeneration} -825 -246 0 0 0.15 0.15 {}
T {degeneration} -625 -246 0 0 0.15 0.15 {}
T {fixed part of node C, less the drawn output wiring} -1750 18 0 0 0.15 0.15 {}
T {trim bit 0} -1505 120 0 0 0.15 0.15 {}
T {low on-resistance} -1512 218 0 0 0.15 0.15 {}
T {trim bit 1} -1265 120 0 0 0.15 0.15 {}
T {low on-resistance} -1272 218 0 0 0.15 0.15 {}
T {trim bit 2} -1025 120 0 0 0.15 0.15 {}
T {low on-resistance} -1032 218 0 0 0.15 0.15 {}
T {fixed part of node C, less the drawn output wiring} -130 18 0 1 0.15 0.15 {}
T {trim bit 0} -345 120 0 0 0.15 0.15 {}
T {low on-resistance} -368 218 0 1 0.15 0.15 {}
T {trim bit 1} -585 120 0 0 0.15 0.15 {}
T {low on-resistance} -608 218 0 1 0.15 0.15 {}
T {trim bit 2} -825 120 0 0 0.15 0.15 {}
T {low on-resistance} -848 218 0 1 0.15 0.15 {}
T {wider for the larger tail drop} -372 -152 0 0 0.15 0.15 {}
T {wider for the larger tail drop} -138 -152 0 1 0.15 0.15 {}
T {degeneration} -365 -246 0 0 0.15 0.15 {}
T {degeneration} -115 -246 0 0 0.15 0.15 {}
T {cuts common-mode cross gm} -255 -326 0 0 0.15 0.15 {}
T {two units, half current for low noise} 1278 -152 0 0 0.15 0.15 {}
T {one unit} 1028 -152 0 0 0.15 0.15 {}
T {one unit} 832 -152 0 1 0.15 0.15 {}
T {two units, half current for low noise} 582 -152 0 1 0.15 0.15 {}
T {degeneration} 1235 -246 0 0 0.15 0.15 {}
T {degeneration} 1035 -246 0 0 0.15 0.15 {}
T {degeneration} 855 -246 0 0 0.15 0.15 {}
T {degeneration} 655 -246 0 0 0.15 0.15 {}
T {fixed part of node C, less the drawn output wiring} 1750 18 0 1 0.15 0.15 {}
T {trim bit 0} 1535 120 0 0 0.15 0.15 {}
T {low on-resistance} 1512 218 0 1 0.15 0.15 {}
T {trim bit 1} 1295 120 0 0 0.15 0.15 {}
T {low on-resistance} 1272 218 0 1 0.15 0.15 {}
T {trim bit 2} 1055 120 0 0 0.15 0.15 {}
T {low on-resistance} 1032 218 0 1 0.15 0.15 {}
T {fixed part of node C, less the drawn output wiring} 130 18 0 0 0.15 0.15 {}
T {trim bit 0} 375 120 0 0 0.15 0.15 {}
T {low on-resistance} 368 218 0 0 0.15 0.15 {}
T {trim bit 1} 615 120 0 0 0.15 0.15 {}
T {low on-resistance} 608 218 0 0 0.15 0.15 {}
T {trim bit 2} 855 120 0 0 0.15 0.15 {}
T {low on-resistance} 848 218 0 0 0.15 0.15 {}
T {wider for the larger tail drop} 372 -152 0 1 0.15 0.15 {}
T {wider for the larger tail drop} 138 -152 0 0 0.15 0.15 {}
T {degeneration} 395 -246 0 0 0.15 0.15 {}
T {degeneration} 145 -246 0 0 0.15 0.15 {}
T {cuts common-mode cross gm} 285 -326 0 0 0.15 0.15 {}
T {common-mode tail, no signal} 15 -326 0 0 0.15 0.15 {}
T {termination, 0.57 V VSG at ss_cold} -1472 -292 0 0 0.15 0.15 {}
N -1220 -260 -1220 -220 {}
N -1220 -340 -1220 -320 {}
N -1020 -260 -1020 -220 {}
N -1020 -340 -1020 -320 {}
N -840 -260 -840 -220 {}
N -840 -340 -840 -320 {}
N -640 -260 -640 -220 {}
N -640 -340 -640 -320 {}
N -1220 -340 -1020 -340 {}
N -1020 -340 -840 -340 {}
N -840 -340 -640 -340 {}
N -1220 -190 -1120 -190 {}
N -1120 -190 -1020 -190 {}
N -840 -190 -740 -190 {}
N -740 -190 -640 -190 {}
N -1260 -190 -1270 -190 {}
N -1270 -190 -1270 -140 {}
N -1270 -140 -1220 -140 {}
N -600 -190 -590 -190 {}
N -590 -190 -590 -140 {}
N -590 -140 -640 -140 {}
N -1220 -160 -1220 -140 {}
N -1220 -140 -1220 -120 {}
N -1220 -120 -1020 -120 {}
N -1020 -160 -1020 -120 {}
N -1020 -120 -1020 -90 {}
N -640 -160 -640 -140 {}
N -640 -140 -640 -120 {}
N -840 -120 -640 -120 {}
N -840 -160 -840 -120 {}
N -840 -120 -840 -70 {}
N -980 -190 -940 -190 {}
N -940 -190 -940 -70 {}
N -940 -70 -840 -70 {}
N -880 -190 -920 -190 {}
N -920 -190 -920 -90 {}
N -920 -90 -1020 -90 {}
N -1220 -120 -1220 40 {}
N -640 -120 -640 -20 {}
N -640 -20 -640 40 {}
N -1760 120 -1760 260 {}
N -1520 120 -1520 150 {}
N -1560 180 -1580 180 {}
N -1520 180 -1520 210 {}
N -1520 210 -1520 260 {}
N -1280 120 -1280 150 {}
N -1320 180 -1340 180 {}
N -1280 180 -1280 210 {}
N -1280 210 -1280 260 {}
N -1040 120 -1040 150 {}
N -1080 180 -1100 180 {}
N -1040 180 -1040 210 {}
N -1040 210 -1040 260 {}
N -1760 40 -1520 40 {}
N -1520 40 -1280 40 {}
N -1280 40 -1220 40 {}
N -1220 40 -1040 40 {}
N -1760 40 -1760 60 {}
N -1520 40 -1520 60 {}
N -1280 40 -1280 60 {}
N -1040 40 -1040 60 {}
N -120 120 -120 260 {}
N -360 120 -360 150 {}
N -320 180 -300 180 {}
N -360 180 -360 210 {}
N -360 210 -360 260 {}
N -600 120 -600 150 {}
N -560 180 -540 180 {}
N -600 180 -600 210 {}
N -600 210 -600 260 {}
N -840 120 -840 150 {}
N -800 180 -780 180 {}
N -840 180 -840 210 {}
N -840 210 -840 260 {}
N -840 40 -640 40 {}
N -640 40 -600 40 {}
N -600 40 -360 40 {}
N -360 40 -120 40 {}
N -120 40 -120 60 {}
N -360 40 -360 60 {}
N -600 40 -600 60 {}
N -840 40 -840 60 {}
N -380 -260 -380 -220 {}
N -380 -340 -380 -320 {}
N -130 -260 -130 -220 {}
N -130 -340 -130 -320 {}
N -380 -340 -270 -340 {}
N -270 -340 -130 -340 {}
N -380 -190 -260 -190 {}
N -260 -190 -130 -190 {}
N -420 -190 -440 -190 {}
N -380 -160 -380 -120 {}
N -90 -190 -70 -190 {}
N -130 -160 -130 -120 {}
N 1220 -260 1220 -220 {}
N 1220 -340 1220 -320 {}
N 1020 -260 1020 -220 {}
N 1020 -340 1020 -320 {}
N 840 -260 840 -220 {}
N 840 -340 840 -320 {}
N 640 -260 640 -220 {}
N 640 -340 640 -320 {}
N 1220 -340 1020 -340 {}
N 1020 -340 840 -340 {}
N 840 -340 640 -340 {}
N 1220 -190 1120 -190 {}
N 1120 -190 1020 -190 {}
N 840 -190 740 -190 {}
N 740 -190 640 -190 {}
N 1260 -190 1270 -190 {}
N 1270 -190 1270 -140 {}
N 1270 -140 1220 -140 {}
N 600 -190 590 -190 {}
N 590 -190 590 -140 {}
N 590 -140 640 -140 {}
N 1220 -160 1220 -140 {}
N 1220 -140 1220 -120 {}
N 1220 -120 1020 -120 {}
N 1020 -160 1020 -120 {}
N 1020 -120 1020 -90 {}
N 640 -160 640 -140 {}
N 640 -140 640 -120 {}
N 840 -120 640 -120 {}
N 840 -160 840 -120 {}
N 840 -120 840 -70 {}
N 980 -190 940 -190 {}
N 940 -190 940 -70 {}
N 940 -70 840 -70 {}
N 880 -190 920 -190 {}
N 920 -190 920 -90 {}
N 920 -90 1020 -90 {}
N 1220 -120 1220 40 {}
N 640 -120 640 -20 {}
N 640 -20 640 40 {}
N 1760 120 1760 260 {}
N 1520 120 1520 150 {}
N 1560 180 1580 180 {}
N 1520 180 1520 210 {}
N 1520 210 1520 260 {}
N 1280 120 1280 150 {}
N 1320 180 1340 180 {}
N 1280 180 1280 210 {}
N 1280 210 1280 260 {}
N 1040 120 1040 150 {}
N 1080 180 1100 180 {}
N 1040 180 1040 210 {}
N 1040 210 1040 260 {}
N 1040 40 1220 40 {}
N 1220 40 1280 40 {}
N 1280 40 1520 40 {}
N 1520 40 1760 40 {}
N 1760 40 1760 60 {}
N 1520 40 1520 60 {}
N 1280 40 1280 60 {}
N 1040 40 1040 60 {}
N 120 120 120 260 {}
N 360 120 360 150 {}
N 320 180 300 180 {}
N 360 180 360 210 {}
N 360 210 360 260 {}
N 600 120 600 150 {}
N 560 180 540 180 {}
N 600 180 600 210 {}
N 600 210 600 260 {}
N 840 120 840 150 {}
N 800 180 780 180 {}
N 840 180 840 210 {}
N 840 210 840 260 {}
N 120 40 360 40 {}
N 360 40 600 40 {}
N 600 40 640 40 {}
N 640 40 840 40 {}
N 120 40 120 60 {}
N 360 40 360 60 {}
N 600 40 600 60 {}
N 840 40 840 60 {}
N 380 -260 380 -220 {}
N 380 -340 380 -320 {}
N 130 -260 130 -220 {}
N 130 -340 130 -320 {}
N 380 -340 270 -340 {}
N 270 -340 130 -340 {}
N 380 -190 260 -190 {}
N 260 -190 130 -190 {}
N 420 -190 440 -190 {}
N 380 -160 380 -120 {}
N 90 -190 70 -190 {}
N 130 -160 130 -120 {}
N 0 -340 0 -300 {}
N -1480 -330 -1480 -360 {}
N -1480 -360 -1480 -400 {}
N -1480 -300 -1480 -280 {}
N -1480 -280 -1530 -280 {}
N -1530 -280 -1530 -330 {}
N -1530 -330 -1520 -330 {}
N -1900 -280 -1530 -280 {}
N -1900 -400 -1480 -400 {}
N -1480 -400 -270 -400 {}
N -270 -400 0 -400 {}
N 0 -400 270 -400 {}
N -1900 260 -1760 260 {}
N -1760 260 -1520 260 {}
N -1520 260 -1280 260 {}
N -1280 260 -1040 260 {}
N -1040 260 -840 260 {}
N -840 260 -600 260 {}
N -600 260 -360 260 {}
N -360 260 -120 260 {}
N -120 260 120 260 {}
N 120 260 360 260 {}
N 360 260 600 260 {}
N 600 260 840 260 {}
N 840 260 1040 260 {}
N 1040 260 1280 260 {}
N 1280 260 1520 260 {}
N 1520 260 1760 260 {}
N -1900 40 -1760 40 {}
N 1900 40 1760 40 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -330 0 0 {name=MB0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -370 0 0 {name=RD w=0.5e-6 l=4.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -270 -370 0 0 {name=RXA w=0.5e-6 l=20.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 270 -370 0 0 {name=RXB w=0.5e-6 l=20.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -1220 -290 0 0 {name=RREIP w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -190 0 0 {name=MREIP l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1020 -290 0 0 {name=RNGIP w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -190 0 1 {name=MNGIP l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -640 -290 0 0 {name=RREIN w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -190 0 1 {name=MREIN l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -840 -290 0 0 {name=RNGIN w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -190 0 0 {name=MNGIN l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1220 -290 0 0 {name=RREQP w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -190 0 1 {name=MREQP l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 -290 0 0 {name=RNGQP w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -190 0 0 {name=MNGQP l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 640 -290 0 0 {name=RREQN w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -190 0 0 {name=MREQN l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 840 -290 0 0 {name=RNGQN w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -190 0 1 {name=MNGQN l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -380 -290 0 0 {name=RIA1 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -190 0 0 {name=MIA1 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -130 -290 0 0 {name=RIA2 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -110 -190 0 1 {name=MIA2 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 -290 0 0 {name=RIB1 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -190 0 1 {name=MIB1 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 130 -290 0 0 {name=RIB2 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -190 0 0 {name=MIB2 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1760 90 0 0 {name=CIP model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1520 90 0 0 {name=CT0IP model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 180 0 0 {name=MS0IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1280 90 0 0 {name=CT1IP model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 180 0 0 {name=MS1IP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1040 90 0 0 {name=CT2IP model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 180 0 0 {name=MS2IP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -120 90 0 0 {name=CIN model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 90 0 0 {name=CT0IN model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 180 0 1 {name=MS0IN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -600 90 0 0 {name=CT1IN model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 180 0 1 {name=MS1IN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -840 90 0 0 {name=CT2IN model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 180 0 1 {name=MS2IN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 90 0 0 {name=CQP model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1520 90 0 0 {name=CT0QP model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 180 0 1 {name=MS0QP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1280 90 0 0 {name=CT1QP model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 180 0 1 {name=MS1QP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1040 90 0 0 {name=CT2QP model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 180 0 1 {name=MS2QP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 90 0 0 {name=CQN model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 90 0 0 {name=CT0QN model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 180 0 0 {name=MS0QN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 90 0 0 {name=CT1QN model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 180 0 0 {name=MS1QN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 90 0 0 {name=CT2QN model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 180 0 0 {name=MS2QN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1220 -235 0 0 {name=l1 lab=sreip}
C {lab_pin.sym} -1020 -235 0 0 {name=l2 lab=sngip}
C {lab_pin.sym} -840 -235 0 0 {name=l3 lab=sngin}
C {lab_pin.sym} -640 -235 0 0 {name=l4 lab=srein}
C {lab_pin.sym} -1220 -340 0 0 {name=l5 lab=tre}
C {lab_pin.sym} -1120 -190 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} -740 -190 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} -640 -20 0 1 {name=l8 lab=in}
C {lab_pin.sym} -1520 135 0 0 {name=l9 lab=b0ip}
C {lab_pin.sym} -1580 180 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} -1280 135 0 0 {name=l11 lab=b1ip}
C {lab_pin.sym} -1340 180 0 0 {name=l12 lab=trim1}
C {lab_pin.sym} -1040 135 0 0 {name=l13 lab=b2ip}
C {lab_pin.sym} -1100 180 0 0 {name=l14 lab=trim2}
C {lab_pin.sym} -360 135 0 0 {name=l15 lab=b0in}
C {lab_pin.sym} -300 180 0 1 {name=l16 lab=trim0}
C {lab_pin.sym} -600 135 0 0 {name=l17 lab=b1in}
C {lab_pin.sym} -540 180 0 1 {name=l18 lab=trim1}
C {lab_pin.sym} -840 135 0 0 {name=l19 lab=b2in}
C {lab_pin.sym} -780 180 0 1 {name=l20 lab=trim2}
C {lab_pin.sym} -380 -235 0 0 {name=l21 lab=sia1}
C {lab_pin.sym} -130 -235 0 0 {name=l22 lab=sia2}
C {lab_pin.sym} -380 -340 0 0 {name=l23 lab=txa}
C {lab_pin.sym} -260 -190 1 0 {name=l24 lab=vdd}
C {lab_pin.sym} -440 -190 0 0 {name=l25 lab=qn}
C {lab_pin.sym} -380 -120 3 0 {name=l26 lab=ip}
C {lab_pin.sym} -70 -190 0 1 {name=l27 lab=qp}
C {lab_pin.sym} -130 -120 3 0 {name=l28 lab=in}
C {lab_pin.sym} 1220 -235 0 0 {name=l29 lab=sreqp}
C {lab_pin.sym} 1020 -235 0 0 {name=l30 lab=sngqp}
C {lab_pin.sym} 840 -235 0 0 {name=l31 lab=sngqn}
C {lab_pin.sym} 640 -235 0 0 {name=l32 lab=sreqn}
C {lab_pin.sym} 1220 -340 0 1 {name=l33 lab=tre}
C {lab_pin.sym} 1120 -190 1 0 {name=l34 lab=vdd}
C {lab_pin.sym} 740 -190 1 0 {name=l35 lab=vdd}
C {lab_pin.sym} 640 -20 0 0 {name=l36 lab=qn}
C {lab_pin.sym} 1520 135 0 0 {name=l37 lab=b0qp}
C {lab_pin.sym} 1580 180 0 1 {name=l38 lab=trim0}
C {lab_pin.sym} 1280 135 0 0 {name=l39 lab=b1qp}
C {lab_pin.sym} 1340 180 0 1 {name=l40 lab=trim1}
C {lab_pin.sym} 1040 135 0 0 {name=l41 lab=b2qp}
C {lab_pin.sym} 1100 180 0 1 {name=l42 lab=trim2}
C {lab_pin.sym} 360 135 0 0 {name=l43 lab=b0qn}
C {lab_pin.sym} 300 180 0 0 {name=l44 lab=trim0}
C {lab_pin.sym} 600 135 0 0 {name=l45 lab=b1qn}
C {lab_pin.sym} 540 180 0 0 {name=l46 lab=trim1}
C {lab_pin.sym} 840 135 0 0 {name=l47 lab=b2qn}
C {lab_pin.sym} 780 180 0 0 {name=l48 lab=trim2}
C {lab_pin.sym} 380 -235 0 0 {name=l49 lab=sib1}
C {lab_pin.sym} 130 -235 0 0 {name=l50 lab=sib2}
C {lab_pin.sym} 380 -340 0 1 {name=l51 lab=txb}
C {lab_pin.sym} 260 -190 1 0 {name=l52 lab=vdd}
C {lab_pin.sym} 440 -190 0 1 {name=l53 lab=ip}
C {lab_pin.sym} 380 -120 3 0 {name=l54 lab=qp}
C {lab_pin.sym} 70 -190 0 0 {name=l55 lab=in}
C {lab_pin.sym} 130 -120 3 0 {name=l56 lab=qn}
C {lab_pin.sym} 0 -300 3 0 {name=l57 lab=tre}
C {iopin.sym} -1900 40 0 1 {name=p1 lab=ip}
C {iopin.sym} -1900 0 0 1 {name=p2 lab=in}
C {iopin.sym} 1900 40 0 0 {name=p3 lab=qp}
C {iopin.sym} 1900 0 0 0 {name=p4 lab=qn}
C {iopin.sym} -1900 130 0 1 {name=p5 lab=trim0}
C {iopin.sym} -1900 155 0 1 {name=p6 lab=trim1}
C {iopin.sym} -1900 180 0 1 {name=p7 lab=trim2}
C {iopin.sym} -1900 -280 0 1 {name=p8 lab=ibias}
C {iopin.sym} -1900 -400 0 1 {name=p9 lab=vdd}
C {iopin.sym} -1900 260 0 1 {name=p10 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RN w=4e-6 l=7.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=sn}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=vss}
T {0.15 V bias drop} 230 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 460 100 0 0 {name=RP w=4e-6 l=7.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 460 130 0 0 {name=l4 lab=sp}
T {0.15 V bias drop} 490 145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 100 0 0 {name=CN model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l5 lab=rf_in}
C {lab_pin.sym} 720 130 0 0 {name=l6 lab=sn}
T {5 pF RF coupling} 750 145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 980 100 0 0 {name=CP model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 70 0 0 {name=l7 lab=rf_in}
C {lab_pin.sym} 980 130 0 0 {name=l8 lab=sp}
T {5 pF RF coupling} 1010 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=MN1 l=0.13u w=90u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 70 0 0 {name=l9 lab=dn1}
C {lab_pin.sym} 1220 100 0 0 {name=l10 lab=ngate}
C {lab_pin.sym} 1260 130 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 1260 100 0 0 {name=l12 lab=vss}
T {gm for input match} 1270 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN2 l=0.13u w=10u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 1520 130 0 0 {name=l15 lab=dn1}
C {lab_pin.sym} 1520 100 0 0 {name=l16 lab=vss}
T {cascode, short and narrow for C_rf} 1530 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 100 0 0 {name=MP2 l=0.13u w=20u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 70 0 0 {name=l17 lab=dp1}
C {lab_pin.sym} 1740 100 0 0 {name=l18 lab=pcas}
C {lab_pin.sym} 1780 130 0 0 {name=l19 lab=out}
C {lab_pin.sym} 1780 100 0 0 {name=l20 lab=dp1}
T {cascode, narrow for C_rf} 1790 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 0 {name=MP1 l=0.13u w=110u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 70 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 2000 100 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 2040 130 0 0 {name=l23 lab=dp1}
C {lab_pin.sym} 2040 100 0 0 {name=l24 lab=vdd}
T {gm for input match, drain C sets MP2 noise} 2050 145 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevdd_2kv.sym} 200 320 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 200 350 0 0 {name=l26 lab=rf_in}
C {lab_pin.sym} 170 320 0 0 {name=l27 lab=vss}
T {pad ESD} 230 365 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevss_2kv.sym} 460 320 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 430 320 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 460 290 0 0 {name=l29 lab=rf_in}
C {lab_pin.sym} 460 350 0 0 {name=l30 lab=vss}
T {pad ESD} 490 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 320 0 0 {name=CPAD model=cparasitic C=65f spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l31 lab=rf_in}
C {lab_pin.sym} 720 350 0 0 {name=l32 lab=vss}
T {estimated pad capacitance} 750 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 980 320 0 0 {name=CIN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l33 lab=rf_in}
C {lab_pin.sym} 980 350 0 0 {name=l34 lab=vss}
T {match shunt} 1010 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1240 320 0 0 {name=CWO model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1240 290 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1240 350 0 0 {name=l36 lab=vss}
T {estimated wire load, cascodes against the coupling cap} 1270 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 320 0 0 {name=CWN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 1500 350 0 0 {name=l38 lab=vss}
T {estimated wire load} 1530 365 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 320 0 0 {name=CWP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 290 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 1760 350 0 0 {name=l40 lab=vss}
T {estimated wire load} 1790 365 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 320 0 0 {name=RO w=0.5e-6 l=28.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 290 0 0 {name=l41 lab=out}
C {lab_pin.sym} 2020 350 0 0 {name=l42 lab=ref_mid}
T {15 kohm DC load} 2050 365 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 540 0 0 {name=RM1 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 510 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 200 570 0 0 {name=l44 lab=ref_mid}
T {vdd/2 reference} 230 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 460 540 0 0 {name=RM2 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 510 0 0 {name=l45 lab=ref_mid}
C {lab_pin.sym} 460 570 0 0 {name=l46 lab=vss}
T {vdd/2 reference} 490 585 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 540 0 0 {name=CREF model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l47 lab=ref_mid}
C {lab_pin.sym} 720 570 0 0 {name=l48 lab=vss}
T {reference decoupling} 750 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 980 540 0 0 {name=RT1 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 510 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 570 0 0 {name=l50 lab=ref_1}
T {OTA reference string} 1010 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 540 0 0 {name=RT2 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 510 0 0 {name=l51 lab=ref_1}
C {lab_pin.sym} 1240 570 0 0 {name=l52 lab=ref_2}
T {OTA reference string} 1270 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 540 0 0 {name=RT3 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 510 0 0 {name=l53 lab=ref_2}
C {lab_pin.sym} 1500 570 0 0 {name=l54 lab=ref_tap}
T {OTA reference string} 1530 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 540 0 0 {name=RT4 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 510 0 0 {name=l55 lab=ref_tap}
C {lab_pin.sym} 1760 570 0 0 {name=l56 lab=vss}
T {OTA reference string} 1790 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 540 0 0 {name=RD1 w=0.5e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 510 0 0 {name=l57 lab=out}
C {lab_pin.sym} 2020 570 0 0 {name=l58 lab=out_tap}
T {sense divider, short for C_rf} 2050 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 760 0 0 {name=RD2 w=0.5e-6 l=48.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 730 0 0 {name=l59 lab=out_tap}
C {lab_pin.sym} 200 790 0 0 {name=l60 lab=vss}
T {sense divider, short for C_rf} 230 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 760 0 0 {name=MB0 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 440 760 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 480 790 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 480 760 0 0 {name=l64 lab=vdd}
T {termination, 0.57 V VSG at ss_cold} 490 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 760 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 700 760 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 740 790 0 0 {name=l67 lab=nb}
C {lab_pin.sym} 740 760 0 0 {name=l68 lab=vdd}
T {10 uA copy} 750 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=MB2 l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 960 760 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1000 790 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1000 760 0 0 {name=l72 lab=vss}
T {long NMOS reference, wide so MB7 runs at low vdss} 1010 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 760 0 0 {name=MB3 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 730 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 1220 760 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 1260 790 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1260 760 0 0 {name=l76 lab=vss}
T {long NMOS mirror} 1270 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 760 0 0 {name=MB4 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 760 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 1520 790 0 0 {name=l79 lab=pb}
C {lab_pin.sym} 1520 760 0 0 {name=l80 lab=vdd}
T {wide for low saturation voltage} 1530 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 760 0 0 {name=MB5 l=1u w=68u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 730 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1740 760 0 0 {name=l82 lab=pb}
C {lab_pin.sym} 1780 790 0 0 {name=l83 lab=ncas}
C {lab_pin.sym} 1780 760 0 0 {name=l84 lab=vdd}
T {replica current, wide for headroom under ncas} 1790 805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 760 0 0 {name=RS w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 730 0 0 {name=l85 lab=ncas}
C {lab_pin.sym} 2020 790 0 0 {name=l86 lab=ngate}
T {cascode gate step, MN1 and MB5 margins equal at ss_hot} 2050 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 980 0 0 {name=MNR l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l87 lab=ngate}
C {lab_pin.sym} 180 980 0 0 {name=l88 lab=ngate}
C {lab_pin.sym} 220 1010 0 0 {name=l89 lab=rep_s}
C {lab_pin.sym} 220 980 0 0 {name=l90 lab=vss}
T {1/30 of MN1} 230 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 460 980 0 0 {name=RREP w=1e-6 l=57.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 950 0 0 {name=l91 lab=rep_s}
C {lab_pin.sym} 460 1010 0 0 {name=l92 lab=vss}
T {30 times RN} 490 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 980 0 0 {name=CNG model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 950 0 0 {name=l93 lab=ngate}
C {lab_pin.sym} 720 1010 0 0 {name=l94 lab=vss}
T {RF ground} 750 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 980 980 0 0 {name=CNC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 950 0 0 {name=l95 lab=ncas}
C {lab_pin.sym} 980 1010 0 0 {name=l96 lab=vss}
T {RF ground} 1010 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 980 0 0 {name=RPC w=0.5e-6 l=58.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 950 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1240 1010 0 0 {name=l98 lab=pc_s}
T {60 times RP} 1270 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 980 0 0 {name=MPC l=0.13u w=1.833u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=l99 lab=pc_s}
C {lab_pin.sym} 1480 980 0 0 {name=l100 lab=pc_g}
C {lab_pin.sym} 1520 1010 0 0 {name=l101 lab=pc_g}
C {lab_pin.sym} 1520 980 0 0 {name=l102 lab=vdd}
T {1/60 of MP1} 1530 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 980 0 0 {name=RS2 w=0.5e-6 l=91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 950 0 0 {name=l103 lab=pc_g}
C {lab_pin.sym} 1760 1010 0 0 {name=l104 lab=pcas}
T {cascode gate step, MP1 and MB7 margins equal at ss_hot} 1790 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 980 0 0 {name=MB7 l=2u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 950 0 0 {name=l105 lab=pcas}
C {lab_pin.sym} 2000 980 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 2040 1010 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2040 980 0 0 {name=l108 lab=vss}
T {replica and off pull current, wide for low vdss} 2050 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CPC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 200 1230 0 0 {name=l110 lab=pcas}
T {RF ground} 230 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1200 0 0 {name=MB6 l=1u w=25.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 440 1200 0 0 {name=l112 lab=pb}
C {lab_pin.sym} 480 1230 0 0 {name=l113 lab=ota_tail}
C {lab_pin.sym} 480 1200 0 0 {name=l114 lab=vdd}
T {OTA tail, wide for low vdss} 490 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RDA w=0.5e-6 l=108.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1170 0 0 {name=l115 lab=ota_tail}
C {lab_pin.sym} 720 1230 0 0 {name=l116 lab=ota_sa}
T {degeneration for low gm} 750 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 980 1200 0 0 {name=RDB w=0.5e-6 l=108.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1170 0 0 {name=l117 lab=ota_tail}
C {lab_pin.sym} 980 1230 0 0 {name=l118 lab=ota_sb}
T {degeneration for low gm} 1010 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l119 lab=ota_sa}
C {lab_pin.sym} 1220 1200 0 0 {name=l120 lab=out_tap}
C {lab_pin.sym} 1260 1230 0 0 {name=l121 lab=ota_da}
C {lab_pin.sym} 1260 1200 0 0 {name=l122 lab=ota_tail}
T {input pair} 1270 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l123 lab=ota_sb}
C {lab_pin.sym} 1480 1200 0 0 {name=l124 lab=ref_tap}
C {lab_pin.sym} 1520 1230 0 0 {name=l125 lab=ota_db}
C {lab_pin.sym} 1520 1200 0 0 {name=l126 lab=ota_tail}
T {input pair} 1530 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1200 0 0 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1170 0 0 {name=l127 lab=ota_da}
C {lab_pin.sym} 1740 1200 0 0 {name=l128 lab=ota_da}
C {lab_pin.sym} 1780 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l130 lab=vss}
T {OTA load} 1790 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 0 {name=l131 lab=ota_db}
C {lab_pin.sym} 2000 1200 0 0 {name=l132 lab=ota_db}
C {lab_pin.sym} 2040 1230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2040 1200 0 0 {name=l134 lab=vss}
T {OTA load} 2050 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1420 0 0 {name=MNS l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l135 lab=pgate}
C {lab_pin.sym} 180 1420 0 0 {name=l136 lab=ota_da}
C {lab_pin.sym} 220 1450 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 220 1420 0 0 {name=l138 lab=vss}
T {OTA output sink} 230 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1420 0 0 {name=MNC l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1390 0 0 {name=l139 lab=ota_pd}
C {lab_pin.sym} 440 1420 0 0 {name=l140 lab=ota_db}
C {lab_pin.sym} 480 1450 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 480 1420 0 0 {name=l142 lab=vss}
T {OTA output mirror} 490 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1420 0 0 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1390 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 700 1420 0 0 {name=l144 lab=ota_pd}
C {lab_pin.sym} 740 1450 0 0 {name=l145 lab=ota_pd}
C {lab_pin.sym} 740 1420 0 0 {name=l146 lab=vdd}
T {OTA output mirror} 750 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1420 0 0 {name=MPS l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1390 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 960 1420 0 0 {name=l148 lab=ota_pd}
C {lab_pin.sym} 1000 1450 0 0 {name=l149 lab=pgate}
C {lab_pin.sym} 1000 1420 0 0 {name=l150 lab=vdd}
T {OTA output source} 1010 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 1420 0 0 {name=RL w=0.5e-6 l=506e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1390 0 0 {name=l151 lab=pc_g}
C {lab_pin.sym} 1240 1450 0 0 {name=l152 lab=pgate}
T {weak off pull} 1270 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1420 0 0 {name=RLG w=0.5e-6 l=973e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1390 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1500 1450 0 0 {name=l154 lab=pc_g}
T {weak off pull} 1530 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 1420 0 0 {name=CPG model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1390 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1760 1450 0 0 {name=l156 lab=pg_c}
T {dominant loop pole} 1790 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 1420 0 0 {name=RZ w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1390 0 0 {name=l157 lab=pg_c}
C {lab_pin.sym} 2020 1450 0 0 {name=l158 lab=pgate}
T {loop zero} 2050 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1640 0 0 {name=CPR model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1610 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 200 1670 0 0 {name=l160 lab=pgate}
T {RF ground} 230 1685 0 0 0.15 0.15 {}
C {iopin.sym} -100 100 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -100 130 0 0 {name=p2 lab=out}
C {iopin.sym} -100 160 0 0 {name=p3 lab=ibias}
C {iopin.sym} -100 190 0 0 {name=p4 lab=vdd}
C {iopin.sym} -100 220 0 0 {name=p5 lab=vss}

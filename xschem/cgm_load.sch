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
C {sg13g2_pr/rppd.sym} 460 100 0 0 {name=RD w=0.5e-6 l=4.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 460 130 0 0 {name=l6 lab=tre}
T {common-mode tail, no signal} 490 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=RXA w=0.5e-6 l=20.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 720 130 0 0 {name=l8 lab=txa}
T {cuts common-mode cross gm} 750 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 980 100 0 0 {name=RXB w=0.5e-6 l=20.76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 980 130 0 0 {name=l10 lab=txb}
T {cuts common-mode cross gm} 1010 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 100 0 0 {name=RREIP w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 70 0 0 {name=l11 lab=tre}
C {lab_pin.sym} 1240 130 0 0 {name=l12 lab=sreip}
T {degeneration} 1270 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MREIP l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l13 lab=sreip}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=ip}
C {lab_pin.sym} 1520 130 0 0 {name=l15 lab=ip}
C {lab_pin.sym} 1520 100 0 0 {name=l16 lab=vdd}
T {two units, half current for low noise} 1530 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 100 0 0 {name=RNGIP w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l17 lab=tre}
C {lab_pin.sym} 1760 130 0 0 {name=l18 lab=sngip}
T {degeneration} 1790 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 0 {name=MNGIP l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 70 0 0 {name=l19 lab=sngip}
C {lab_pin.sym} 2000 100 0 0 {name=l20 lab=in}
C {lab_pin.sym} 2040 130 0 0 {name=l21 lab=ip}
C {lab_pin.sym} 2040 100 0 0 {name=l22 lab=vdd}
T {one unit} 2050 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RREIN w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 0 {name=l23 lab=tre}
C {lab_pin.sym} 200 350 0 0 {name=l24 lab=srein}
T {degeneration} 230 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=MREIN l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l25 lab=srein}
C {lab_pin.sym} 440 320 0 0 {name=l26 lab=in}
C {lab_pin.sym} 480 350 0 0 {name=l27 lab=in}
C {lab_pin.sym} 480 320 0 0 {name=l28 lab=vdd}
T {two units, half current for low noise} 490 365 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=RNGIN w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 0 {name=l29 lab=tre}
C {lab_pin.sym} 720 350 0 0 {name=l30 lab=sngin}
T {degeneration} 750 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 320 0 0 {name=MNGIN l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l31 lab=sngin}
C {lab_pin.sym} 960 320 0 0 {name=l32 lab=ip}
C {lab_pin.sym} 1000 350 0 0 {name=l33 lab=in}
C {lab_pin.sym} 1000 320 0 0 {name=l34 lab=vdd}
T {one unit} 1010 365 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 320 0 0 {name=RREQP w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 290 0 0 {name=l35 lab=tre}
C {lab_pin.sym} 1240 350 0 0 {name=l36 lab=sreqp}
T {degeneration} 1270 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MREQP l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 0 {name=l37 lab=sreqp}
C {lab_pin.sym} 1480 320 0 0 {name=l38 lab=qp}
C {lab_pin.sym} 1520 350 0 0 {name=l39 lab=qp}
C {lab_pin.sym} 1520 320 0 0 {name=l40 lab=vdd}
T {two units, half current for low noise} 1530 365 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 320 0 0 {name=RNGQP w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 290 0 0 {name=l41 lab=tre}
C {lab_pin.sym} 1760 350 0 0 {name=l42 lab=sngqp}
T {degeneration} 1790 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 320 0 0 {name=MNGQP l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 290 0 0 {name=l43 lab=sngqp}
C {lab_pin.sym} 2000 320 0 0 {name=l44 lab=qn}
C {lab_pin.sym} 2040 350 0 0 {name=l45 lab=qp}
C {lab_pin.sym} 2040 320 0 0 {name=l46 lab=vdd}
T {one unit} 2050 365 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 540 0 0 {name=RREQN w=0.5e-6 l=69.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 510 0 0 {name=l47 lab=tre}
C {lab_pin.sym} 200 570 0 0 {name=l48 lab=sreqn}
T {degeneration} 230 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=MREQN l=1.0u w=11.00u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 510 0 0 {name=l49 lab=sreqn}
C {lab_pin.sym} 440 540 0 0 {name=l50 lab=qn}
C {lab_pin.sym} 480 570 0 0 {name=l51 lab=qn}
C {lab_pin.sym} 480 540 0 0 {name=l52 lab=vdd}
T {two units, half current for low noise} 490 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 540 0 0 {name=RNGQN w=0.5e-6 l=138.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 510 0 0 {name=l53 lab=tre}
C {lab_pin.sym} 720 570 0 0 {name=l54 lab=sngqn}
T {degeneration} 750 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 540 0 0 {name=MNGQN l=1.0u w=5.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 510 0 0 {name=l55 lab=sngqn}
C {lab_pin.sym} 960 540 0 0 {name=l56 lab=qp}
C {lab_pin.sym} 1000 570 0 0 {name=l57 lab=qn}
C {lab_pin.sym} 1000 540 0 0 {name=l58 lab=vdd}
T {one unit} 1010 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 540 0 0 {name=RIA1 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 510 0 0 {name=l59 lab=txa}
C {lab_pin.sym} 1240 570 0 0 {name=l60 lab=sia1}
T {degeneration} 1270 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 540 0 0 {name=MIA1 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 510 0 0 {name=l61 lab=sia1}
C {lab_pin.sym} 1480 540 0 0 {name=l62 lab=qn}
C {lab_pin.sym} 1520 570 0 0 {name=l63 lab=ip}
C {lab_pin.sym} 1520 540 0 0 {name=l64 lab=vdd}
T {wider for the larger tail drop} 1530 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 540 0 0 {name=RIA2 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 510 0 0 {name=l65 lab=txa}
C {lab_pin.sym} 1760 570 0 0 {name=l66 lab=sia2}
T {degeneration} 1790 585 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 540 0 0 {name=MIA2 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 510 0 0 {name=l67 lab=sia2}
C {lab_pin.sym} 2000 540 0 0 {name=l68 lab=qp}
C {lab_pin.sym} 2040 570 0 0 {name=l69 lab=in}
C {lab_pin.sym} 2040 540 0 0 {name=l70 lab=vdd}
T {wider for the larger tail drop} 2050 585 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 760 0 0 {name=RIB1 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 730 0 0 {name=l71 lab=txb}
C {lab_pin.sym} 200 790 0 0 {name=l72 lab=sib1}
T {degeneration} 230 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 760 0 0 {name=MIB1 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 730 0 0 {name=l73 lab=sib1}
C {lab_pin.sym} 440 760 0 0 {name=l74 lab=ip}
C {lab_pin.sym} 480 790 0 0 {name=l75 lab=qp}
C {lab_pin.sym} 480 760 0 0 {name=l76 lab=vdd}
T {wider for the larger tail drop} 490 805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 760 0 0 {name=RIB2 w=0.5e-6 l=46.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 730 0 0 {name=l77 lab=txb}
C {lab_pin.sym} 720 790 0 0 {name=l78 lab=sib2}
T {degeneration} 750 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 760 0 0 {name=MIB2 l=1.0u w=22.27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 730 0 0 {name=l79 lab=sib2}
C {lab_pin.sym} 960 760 0 0 {name=l80 lab=in}
C {lab_pin.sym} 1000 790 0 0 {name=l81 lab=qn}
C {lab_pin.sym} 1000 760 0 0 {name=l82 lab=vdd}
T {wider for the larger tail drop} 1010 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 760 0 0 {name=CIP model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 730 0 0 {name=l83 lab=ip}
C {lab_pin.sym} 1240 790 0 0 {name=l84 lab=vss}
T {fixed part of node C, less the drawn output wiring} 1270 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 760 0 0 {name=CT0IP model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 730 0 0 {name=l87 lab=ip}
C {lab_pin.sym} 1760 790 0 0 {name=l88 lab=b0ip}
T {trim bit 0} 1790 805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 760 0 0 {name=MS0IP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 730 0 0 {name=l89 lab=b0ip}
C {lab_pin.sym} 2000 760 0 0 {name=l90 lab=trim0}
C {lab_pin.sym} 2040 790 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2040 760 0 0 {name=l92 lab=vss}
T {low on-resistance} 2050 805 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 980 0 0 {name=CT1IP model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 950 0 0 {name=l93 lab=ip}
C {lab_pin.sym} 200 1010 0 0 {name=l94 lab=b1ip}
T {trim bit 1} 230 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 980 0 0 {name=MS1IP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 950 0 0 {name=l95 lab=b1ip}
C {lab_pin.sym} 440 980 0 0 {name=l96 lab=trim1}
C {lab_pin.sym} 480 1010 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 480 980 0 0 {name=l98 lab=vss}
T {low on-resistance} 490 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 980 0 0 {name=CT2IP model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 950 0 0 {name=l99 lab=ip}
C {lab_pin.sym} 720 1010 0 0 {name=l100 lab=b2ip}
T {trim bit 2} 750 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 980 0 0 {name=MS2IP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 950 0 0 {name=l101 lab=b2ip}
C {lab_pin.sym} 960 980 0 0 {name=l102 lab=trim2}
C {lab_pin.sym} 1000 1010 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1000 980 0 0 {name=l104 lab=vss}
T {low on-resistance} 1010 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 980 0 0 {name=CIN model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 950 0 0 {name=l105 lab=in}
C {lab_pin.sym} 1240 1010 0 0 {name=l106 lab=vss}
T {fixed part of node C, less the drawn output wiring} 1270 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 980 0 0 {name=CT0IN model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 950 0 0 {name=l109 lab=in}
C {lab_pin.sym} 1760 1010 0 0 {name=l110 lab=b0in}
T {trim bit 0} 1790 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 980 0 0 {name=MS0IN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 950 0 0 {name=l111 lab=b0in}
C {lab_pin.sym} 2000 980 0 0 {name=l112 lab=trim0}
C {lab_pin.sym} 2040 1010 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2040 980 0 0 {name=l114 lab=vss}
T {low on-resistance} 2050 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CT1IN model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l115 lab=in}
C {lab_pin.sym} 200 1230 0 0 {name=l116 lab=b1in}
T {trim bit 1} 230 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MS1IN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l117 lab=b1in}
C {lab_pin.sym} 440 1200 0 0 {name=l118 lab=trim1}
C {lab_pin.sym} 480 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 480 1200 0 0 {name=l120 lab=vss}
T {low on-resistance} 490 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=CT2IN model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l121 lab=in}
C {lab_pin.sym} 720 1230 0 0 {name=l122 lab=b2in}
T {trim bit 2} 750 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MS2IN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l123 lab=b2in}
C {lab_pin.sym} 960 1200 0 0 {name=l124 lab=trim2}
C {lab_pin.sym} 1000 1230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1000 1200 0 0 {name=l126 lab=vss}
T {low on-resistance} 1010 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1200 0 0 {name=CQP model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 0 {name=l127 lab=qp}
C {lab_pin.sym} 1240 1230 0 0 {name=l128 lab=vss}
T {fixed part of node C, less the drawn output wiring} 1270 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 1200 0 0 {name=CT0QP model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=l131 lab=qp}
C {lab_pin.sym} 1760 1230 0 0 {name=l132 lab=b0qp}
T {trim bit 0} 1790 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1200 0 0 {name=MS0QP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1170 0 0 {name=l133 lab=b0qp}
C {lab_pin.sym} 2000 1200 0 0 {name=l134 lab=trim0}
C {lab_pin.sym} 2040 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2040 1200 0 0 {name=l136 lab=vss}
T {low on-resistance} 2050 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1420 0 0 {name=CT1QP model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1390 0 0 {name=l137 lab=qp}
C {lab_pin.sym} 200 1450 0 0 {name=l138 lab=b1qp}
T {trim bit 1} 230 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1420 0 0 {name=MS1QP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1390 0 0 {name=l139 lab=b1qp}
C {lab_pin.sym} 440 1420 0 0 {name=l140 lab=trim1}
C {lab_pin.sym} 480 1450 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 480 1420 0 0 {name=l142 lab=vss}
T {low on-resistance} 490 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 1420 0 0 {name=CT2QP model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1390 0 0 {name=l143 lab=qp}
C {lab_pin.sym} 720 1450 0 0 {name=l144 lab=b2qp}
T {trim bit 2} 750 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1420 0 0 {name=MS2QP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1390 0 0 {name=l145 lab=b2qp}
C {lab_pin.sym} 960 1420 0 0 {name=l146 lab=trim2}
C {lab_pin.sym} 1000 1450 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1000 1420 0 0 {name=l148 lab=vss}
T {low on-resistance} 1010 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1420 0 0 {name=CQN model=cap_cmim w=12.20e-6 l=12.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1390 0 0 {name=l149 lab=qn}
C {lab_pin.sym} 1240 1450 0 0 {name=l150 lab=vss}
T {fixed part of node C, less the drawn output wiring} 1270 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 1420 0 0 {name=CT0QN model=cap_cmim w=7.95e-6 l=7.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1760 1390 0 0 {name=l153 lab=qn}
C {lab_pin.sym} 1760 1450 0 0 {name=l154 lab=b0qn}
T {trim bit 0} 1790 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1420 0 0 {name=MS0QN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1390 0 0 {name=l155 lab=b0qn}
C {lab_pin.sym} 2000 1420 0 0 {name=l156 lab=trim0}
C {lab_pin.sym} 2040 1450 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 2040 1420 0 0 {name=l158 lab=vss}
T {low on-resistance} 2050 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1640 0 0 {name=CT1QN model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1610 0 0 {name=l159 lab=qn}
C {lab_pin.sym} 200 1670 0 0 {name=l160 lab=b1qn}
T {trim bit 1} 230 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1640 0 0 {name=MS1QN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1610 0 0 {name=l161 lab=b1qn}
C {lab_pin.sym} 440 1640 0 0 {name=l162 lab=trim1}
C {lab_pin.sym} 480 1670 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 480 1640 0 0 {name=l164 lab=vss}
T {low on-resistance} 490 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 1640 0 0 {name=CT2QN model=cap_cmim w=15.92e-6 l=15.92e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1610 0 0 {name=l165 lab=qn}
C {lab_pin.sym} 720 1670 0 0 {name=l166 lab=b2qn}
T {trim bit 2} 750 1685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1640 0 0 {name=MS2QN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1610 0 0 {name=l167 lab=b2qn}
C {lab_pin.sym} 960 1640 0 0 {name=l168 lab=trim2}
C {lab_pin.sym} 1000 1670 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1000 1640 0 0 {name=l170 lab=vss}
T {low on-resistance} 1010 1685 0 0 0.15 0.15 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 30 0 0 {name=p2 lab=in}
C {iopin.sym} -400 60 0 0 {name=p3 lab=qp}
C {iopin.sym} -400 90 0 0 {name=p4 lab=qn}
C {iopin.sym} -400 120 0 0 {name=p5 lab=trim0}
C {iopin.sym} -400 150 0 0 {name=p6 lab=trim1}
C {iopin.sym} -400 180 0 0 {name=p7 lab=trim2}
C {iopin.sym} -400 210 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vss}

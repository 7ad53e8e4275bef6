v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=in}
C {opin.sym} -600 -560 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=trim7}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=trim6}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=trim5}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=trim4}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=trim3}
C {ipin.sym} -600 -320 0 0 {name=p8 lab=trim2}
C {ipin.sym} -600 -280 0 0 {name=p9 lab=trim1}
C {ipin.sym} -600 -240 0 0 {name=p10 lab=trim0}
C {iopin.sym} -600 -160 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p12 lab=vss}
T {delay_trim.sch   Switched-load trim of the strobe delay} -600 -1000 0 0 0.4 0.4 {}
T {Every bit is split evenly between a rising and a falling node. The comparators are skewed in opposite directions, so on a rising in their threshold shift with temperature adds up.} -600 -940 0 0 0.25 0.25 {}
T {input buffer} -300 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -560 0 0 {name=MPI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -560 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -240 -530 0 1 {name=l2 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -240 -590 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {drives the stage c driver} -200 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -440 0 0 {name=MNI w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -440 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} -240 -470 0 1 {name=l6 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -240 -410 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -440 0 1 {name=l8 sig_type=std_logic lab=vss}
T {drives the stage c driver} -200 -450 0 0 0.2 0.2 {}
T {stage c, rises on a rising in} 2400 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=MPD_C w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -560 0 0 {name=l81 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 2420 -530 0 1 {name=l82 sig_type=std_logic lab=xc_drv}
C {lab_pin.sym} 2420 -590 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -560 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {small share of the stage resistance} 2460 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -440 0 0 {name=MND_C w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -440 0 0 {name=l85 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 2420 -470 0 1 {name=l86 sig_type=std_logic lab=xc_drv}
C {lab_pin.sym} 2420 -410 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -440 0 1 {name=l88 sig_type=std_logic lab=vss}
T {small share of the stage resistance} 2460 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -500 0 0 {name=RC w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -530 0 0 {name=l89 sig_type=std_logic lab=xc_drv}
C {lab_pin.sym} 2600 -470 0 0 {name=l90 sig_type=std_logic lab=xc}
T {sets the step with little drift} 2640 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -560 0 0 {name=MPC_C w=9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -560 0 0 {name=l91 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2820 -530 0 1 {name=l92 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 2820 -590 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -560 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {skewed high, so a rising node trips later when hot} 2860 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -440 0 0 {name=MNC_C w=3.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -440 0 0 {name=l95 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2820 -470 0 1 {name=l96 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 2820 -410 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 -440 0 1 {name=l98 sig_type=std_logic lab=vss}
T {skewed high, so a rising node trips later when hot} 2860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -760 0 0 {name=MPS_C w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -760 0 0 {name=l99 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 3020 -730 0 1 {name=l100 sig_type=std_logic lab=yc}
C {lab_pin.sym} 3020 -790 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -760 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {same load on every comparator} 3060 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -640 0 0 {name=MNS_C w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -640 0 0 {name=l103 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 3020 -670 0 1 {name=l104 sig_type=std_logic lab=yc}
C {lab_pin.sym} 3020 -610 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -640 0 1 {name=l106 sig_type=std_logic lab=vss}
T {same load on every comparator} 3060 -650 0 0 0.2 0.2 {}
C {capa.sym} 3200 -500 0 0 {name=CW_C m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 -530 0 0 {name=l107 sig_type=std_logic lab=xc}
C {lab_pin.sym} 3200 -470 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wire load} 3220 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -100 0 0 {name=CB_C model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 0 {name=l109 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2800 -70 0 0 {name=l110 sig_type=std_logic lab=vss}
T {fixed load keeps the delay nearly linear in the trim load} 2840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 100 0 0 {name=CL6_C model=cap_cmim w=9.485e-6 l=9.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 70 0 0 {name=l111 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2400 130 0 0 {name=l112 sig_type=std_logic lab=xc_load6}
T {64 units of 2.13 fF, perimeter included} 2020 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 190 0 0 {name=MSW6_C w=9.6u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 190 0 0 {name=l113 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 2440 160 0 1 {name=l114 sig_type=std_logic lab=xc_load6}
C {lab_pin.sym} 2440 220 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 190 0 1 {name=l116 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 320 0 0 {name=CL5_C model=cap_cmim w=6.69e-6 l=6.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 290 0 0 {name=l117 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2400 350 0 0 {name=l118 sig_type=std_logic lab=xc_load5}
T {32 units of 2.13 fF, perimeter included} 2020 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 410 0 0 {name=MSW5_C w=4.8u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 410 0 0 {name=l119 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 2440 380 0 1 {name=l120 sig_type=std_logic lab=xc_load5}
C {lab_pin.sym} 2440 440 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 410 0 1 {name=l122 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 540 0 0 {name=CL4_C model=cap_cmim w=4.715e-6 l=4.715e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 510 0 0 {name=l123 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2400 570 0 0 {name=l124 sig_type=std_logic lab=xc_load4}
T {16 units of 2.13 fF, perimeter included} 2020 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 630 0 0 {name=MSW4_C w=2.4u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 630 0 0 {name=l125 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2440 600 0 1 {name=l126 sig_type=std_logic lab=xc_load4}
C {lab_pin.sym} 2440 660 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 630 0 1 {name=l128 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 760 0 0 {name=CL3_C model=cap_cmim w=3.32e-6 l=3.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 730 0 0 {name=l129 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2400 790 0 0 {name=l130 sig_type=std_logic lab=xc_load3}
T {8 units of 2.13 fF, perimeter included} 2020 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 850 0 0 {name=MSW3_C w=1.2u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 850 0 0 {name=l131 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2440 820 0 1 {name=l132 sig_type=std_logic lab=xc_load3}
C {lab_pin.sym} 2440 880 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 850 0 1 {name=l134 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 980 0 0 {name=CL2_C model=cap_cmim w=2.33e-6 l=2.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 950 0 0 {name=l135 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2400 1010 0 0 {name=l136 sig_type=std_logic lab=xc_load2}
T {4 units of 2.13 fF, perimeter included} 2020 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1070 0 0 {name=MSW2_C w=0.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l137 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2440 1040 0 1 {name=l138 sig_type=std_logic lab=xc_load2}
C {lab_pin.sym} 2440 1100 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1070 0 1 {name=l140 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CL1_C model=cap_cmim w=1.635e-6 l=1.635e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l141 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2400 1230 0 0 {name=l142 sig_type=std_logic lab=xc_load1}
T {2 units of 2.13 fF, perimeter included} 2020 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1290 0 0 {name=MSW1_C w=0.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1290 0 0 {name=l143 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2440 1260 0 1 {name=l144 sig_type=std_logic lab=xc_load1}
C {lab_pin.sym} 2440 1320 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1290 0 1 {name=l146 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1420 0 0 {name=CL0_C model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1390 0 0 {name=l147 sig_type=std_logic lab=xc}
C {lab_pin.sym} 2400 1450 0 0 {name=l148 sig_type=std_logic lab=xc_load0}
T {1 unit of 2.13 fF, perimeter included} 2020 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1510 0 0 {name=MSW0_C w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1510 0 0 {name=l149 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2440 1480 0 1 {name=l150 sig_type=std_logic lab=xc_load0}
C {lab_pin.sym} 2440 1540 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1510 0 1 {name=l152 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 1610 0 0 {name=l153 sig_type=std_logic lab=xc}
T {stage d, falls on a rising in} 3500 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -560 0 0 {name=MPD_D w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -560 0 0 {name=l159 sig_type=std_logic lab=yc}
C {lab_pin.sym} 3520 -530 0 1 {name=l160 sig_type=std_logic lab=xd_drv}
C {lab_pin.sym} 3520 -590 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 -560 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {small share of the stage resistance} 3560 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -440 0 0 {name=MND_D w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -440 0 0 {name=l163 sig_type=std_logic lab=yc}
C {lab_pin.sym} 3520 -470 0 1 {name=l164 sig_type=std_logic lab=xd_drv}
C {lab_pin.sym} 3520 -410 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 -440 0 1 {name=l166 sig_type=std_logic lab=vss}
T {small share of the stage resistance} 3560 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 -500 0 0 {name=RD w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -530 0 0 {name=l167 sig_type=std_logic lab=xd_drv}
C {lab_pin.sym} 3700 -470 0 0 {name=l168 sig_type=std_logic lab=xd}
T {sets the step with little drift} 3740 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -560 0 0 {name=MPC_D w=7u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -560 0 0 {name=l169 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3920 -530 0 1 {name=l170 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 3920 -590 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 -560 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {skewed low, so a falling node trips later when hot} 3960 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -440 0 0 {name=MNC_D w=4.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 -440 0 0 {name=l173 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3920 -470 0 1 {name=l174 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 3920 -410 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -440 0 1 {name=l176 sig_type=std_logic lab=vss}
T {skewed low, so a falling node trips later when hot} 3960 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -760 0 0 {name=MPS_D w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4080 -760 0 0 {name=l177 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 4120 -730 0 1 {name=l178 sig_type=std_logic lab=yd}
C {lab_pin.sym} 4120 -790 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4120 -760 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {same load on every comparator} 4160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -640 0 0 {name=MNS_D w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 -640 0 0 {name=l181 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 4120 -670 0 1 {name=l182 sig_type=std_logic lab=yd}
C {lab_pin.sym} 4120 -610 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 -640 0 1 {name=l184 sig_type=std_logic lab=vss}
T {same load on every comparator} 4160 -650 0 0 0.2 0.2 {}
C {capa.sym} 4300 -500 0 0 {name=CW_D m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4300 -530 0 0 {name=l185 sig_type=std_logic lab=xd}
C {lab_pin.sym} 4300 -470 0 0 {name=l186 sig_type=std_logic lab=vss}
T {wire load} 4320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 -100 0 0 {name=CB_D model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -130 0 0 {name=l187 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3900 -70 0 0 {name=l188 sig_type=std_logic lab=vss}
T {fixed load keeps the delay nearly linear in the trim load} 3940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 100 0 0 {name=CL6_D model=cap_cmim w=9.485e-6 l=9.485e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 70 0 0 {name=l189 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3500 130 0 0 {name=l190 sig_type=std_logic lab=xd_load6}
T {64 units of 2.13 fF, perimeter included} 3120 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 190 0 0 {name=MSW6_D w=9.6u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 190 0 0 {name=l191 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 3540 160 0 1 {name=l192 sig_type=std_logic lab=xd_load6}
C {lab_pin.sym} 3540 220 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 190 0 1 {name=l194 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 320 0 0 {name=CL5_D model=cap_cmim w=6.69e-6 l=6.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 290 0 0 {name=l195 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3500 350 0 0 {name=l196 sig_type=std_logic lab=xd_load5}
T {32 units of 2.13 fF, perimeter included} 3120 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 410 0 0 {name=MSW5_D w=4.8u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 410 0 0 {name=l197 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 3540 380 0 1 {name=l198 sig_type=std_logic lab=xd_load5}
C {lab_pin.sym} 3540 440 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 410 0 1 {name=l200 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 540 0 0 {name=CL4_D model=cap_cmim w=4.715e-6 l=4.715e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 510 0 0 {name=l201 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3500 570 0 0 {name=l202 sig_type=std_logic lab=xd_load4}
T {16 units of 2.13 fF, perimeter included} 3120 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 630 0 0 {name=MSW4_D w=2.4u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 630 0 0 {name=l203 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3540 600 0 1 {name=l204 sig_type=std_logic lab=xd_load4}
C {lab_pin.sym} 3540 660 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 630 0 1 {name=l206 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 760 0 0 {name=CL3_D model=cap_cmim w=3.32e-6 l=3.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 730 0 0 {name=l207 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3500 790 0 0 {name=l208 sig_type=std_logic lab=xd_load3}
T {8 units of 2.13 fF, perimeter included} 3120 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 850 0 0 {name=MSW3_D w=1.2u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 850 0 0 {name=l209 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3540 820 0 1 {name=l210 sig_type=std_logic lab=xd_load3}
C {lab_pin.sym} 3540 880 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 850 0 1 {name=l212 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 980 0 0 {name=CL2_D model=cap_cmim w=2.33e-6 l=2.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 950 0 0 {name=l213 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3500 1010 0 0 {name=l214 sig_type=std_logic lab=xd_load2}
T {4 units of 2.13 fF, perimeter included} 3120 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1070 0 0 {name=MSW2_D w=0.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 1070 0 0 {name=l215 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3540 1040 0 1 {name=l216 sig_type=std_logic lab=xd_load2}
C {lab_pin.sym} 3540 1100 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 1070 0 1 {name=l218 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1200 0 0 {name=CL1_D model=cap_cmim w=1.635e-6 l=1.635e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 1170 0 0 {name=l219 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3500 1230 0 0 {name=l220 sig_type=std_logic lab=xd_load1}
T {2 units of 2.13 fF, perimeter included} 3120 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1290 0 0 {name=MSW1_D w=0.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 1290 0 0 {name=l221 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3540 1260 0 1 {name=l222 sig_type=std_logic lab=xd_load1}
C {lab_pin.sym} 3540 1320 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 1290 0 1 {name=l224 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1420 0 0 {name=CL0_D model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 1390 0 0 {name=l225 sig_type=std_logic lab=xd}
C {lab_pin.sym} 3500 1450 0 0 {name=l226 sig_type=std_logic lab=xd_load0}
T {1 unit of 2.13 fF, perimeter included} 3120 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1510 0 0 {name=MSW0_D w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 1510 0 0 {name=l227 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3540 1480 0 1 {name=l228 sig_type=std_logic lab=xd_load0}
C {lab_pin.sym} 3540 1540 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 1510 0 1 {name=l230 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 1500 0 0 0.2 0.2 {}
C {lab_pin.sym} 3500 1610 0 0 {name=l231 sig_type=std_logic lab=xd}
T {output driver} 4600 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4640 -560 0 0 {name=MPO w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -560 0 0 {name=l237 sig_type=std_logic lab=yd}
C {lab_pin.sym} 4660 -530 0 1 {name=l238 sig_type=std_logic lab=out}
C {lab_pin.sym} 4660 -590 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4660 -560 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {two StrongARM clocks and an inverter} 4700 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 -440 0 0 {name=MNO w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 -440 0 0 {name=l241 sig_type=std_logic lab=yd}
C {lab_pin.sym} 4660 -470 0 1 {name=l242 sig_type=std_logic lab=out}
C {lab_pin.sym} 4660 -410 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4660 -440 0 1 {name=l244 sig_type=std_logic lab=vss}
T {two StrongARM clocks and an inverter} 4700 -450 0 0 0.2 0.2 {}
C {capa.sym} 4840 -500 0 0 {name=CW_OUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4840 -530 0 0 {name=l245 sig_type=std_logic lab=out}
C {lab_pin.sym} 4840 -470 0 0 {name=l246 sig_type=std_logic lab=vss}
T {wire load} 4860 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1640 0 0 {name=CL7_C model=cap_cmim w=13.42e-6 l=13.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1670 0 0 {name=l501 sig_type=std_logic lab=xc_load7}
T {128 units, 0.2 % under so the 127 to 128 step matches the others} 2020 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1730 0 0 {name=MSW7_C w=19.2u l=0.13u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1730 0 0 {name=l502 sig_type=std_logic lab=trim7}
C {lab_pin.sym} 2440 1700 0 1 {name=l503 sig_type=std_logic lab=xc_load7}
C {lab_pin.sym} 2440 1760 0 1 {name=l504 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1730 0 1 {name=l505 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 2480 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1640 0 0 {name=CL7_D model=cap_cmim w=13.42e-6 l=13.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 1670 0 0 {name=l507 sig_type=std_logic lab=xd_load7}
T {128 units, 0.2 % under so the 127 to 128 step matches the others} 3120 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 1730 0 0 {name=MSW7_D w=19.2u l=0.13u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 1730 0 0 {name=l508 sig_type=std_logic lab=trim7}
C {lab_pin.sym} 3540 1700 0 1 {name=l509 sig_type=std_logic lab=xd_load7}
C {lab_pin.sym} 3540 1760 0 1 {name=l510 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 1730 0 1 {name=l511 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 3580 1720 0 0 0.2 0.2 {}

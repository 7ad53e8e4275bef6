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
T {Both switched nodes rise with in. Each trim bit reaches its switches through a latch that is open only while in and yd are low, when both nodes have passed their comparators and decay toward vss, so a switch never moves a node toward a threshold, whenever the logic writes trim.} -600 -940 0 0 0.25 0.25 {}
T {Each node charges through rppd into MIM. A short rsil segment in series with each rppd slows the nodes when hot, and the comparators are not degenerated, so the strobe path drifts with the tap path.} -600 -900 0 0 0.25 0.25 {}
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
T {stage c, rises with in} 400 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MPD_C w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -560 0 0 {name=l9 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 -530 0 1 {name=l10 sig_type=std_logic lab=xc_drv}
C {lab_pin.sym} 420 -590 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -560 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {charges the node, small share of its resistance} 460 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MND_C w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -440 0 0 {name=l13 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 -470 0 1 {name=l14 sig_type=std_logic lab=xc_drv}
C {lab_pin.sym} 420 -410 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -440 0 1 {name=l16 sig_type=std_logic lab=vss}
T {discharges the node, untimed edge} 460 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -500 0 0 {name=RC w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -530 0 0 {name=l17 sig_type=std_logic lab=xc_drv}
C {lab_pin.sym} 600 -470 0 0 {name=l18 sig_type=std_logic lab=xc_mid}
T {sets the step} 640 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -340 0 0 {name=RSC w=1e-6 l=10e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -370 0 0 {name=l19 sig_type=std_logic lab=xc_mid}
C {lab_pin.sym} 600 -310 0 0 {name=l20 sig_type=std_logic lab=xc}
T {rsil share makes the node slower when hot, toward the tap path} 640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MPC_C w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -560 0 0 {name=l21 sig_type=std_logic lab=xc}
C {lab_pin.sym} 820 -530 0 1 {name=l22 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 820 -590 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -560 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {wide, least lag and drift at ss with no degeneration} 860 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -440 0 0 {name=MNC_C w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -440 0 0 {name=l25 sig_type=std_logic lab=xc}
C {lab_pin.sym} 820 -470 0 1 {name=l26 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 820 -410 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wide, least lag and drift at ss with no degeneration} 860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -760 0 0 {name=MPS_C w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -760 0 0 {name=l33 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 1020 -730 0 1 {name=l34 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1020 -790 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -760 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {light load on the comparator} 1060 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -640 0 0 {name=MNS_C w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -640 0 0 {name=l37 sig_type=std_logic lab=xc_cmp}
C {lab_pin.sym} 1020 -670 0 1 {name=l38 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1020 -610 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -640 0 1 {name=l40 sig_type=std_logic lab=vss}
T {light load on the comparator} 1060 -650 0 0 0.2 0.2 {}
C {capa.sym} 1200 -500 0 0 {name=CW_C m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -530 0 0 {name=l41 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1200 -470 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 1220 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=MBY_C w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -240 0 0 {name=l43 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 1220 -270 0 1 {name=l44 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1220 -210 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -240 0 1 {name=l46 sig_type=std_logic lab=vss}
T {empties the node while the latches are open, so each rise starts from vss} 1260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CB_C model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l47 sig_type=std_logic lab=xc}
C {lab_pin.sym} 800 -70 0 0 {name=l48 sig_type=std_logic lab=vss}
T {fixed load keeps the delay nearly linear in the trim load} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CL0_C model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l49 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 130 0 0 {name=l50 sig_type=std_logic lab=xc_load0}
T {1 unit of 2.13 fF, perimeter included} 440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 190 0 0 {name=MSW0_C w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l51 sig_type=std_logic lab=trim_held0}
C {lab_pin.sym} 440 160 0 1 {name=l52 sig_type=std_logic lab=xc_load0}
C {lab_pin.sym} 440 220 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 190 0 1 {name=l54 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=CL1_C model=cap_cmim w=1.635e-6 l=1.635e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l55 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 350 0 0 {name=l56 sig_type=std_logic lab=xc_load1}
T {2 units of 2.13 fF, perimeter included} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 410 0 0 {name=MSW1_C w=0.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 410 0 0 {name=l57 sig_type=std_logic lab=trim_held1}
C {lab_pin.sym} 440 380 0 1 {name=l58 sig_type=std_logic lab=xc_load1}
C {lab_pin.sym} 440 440 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 410 0 1 {name=l60 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 540 0 0 {name=CL2_C model=cap_cmim w=2.33e-6 l=2.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 510 0 0 {name=l61 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 570 0 0 {name=l62 sig_type=std_logic lab=xc_load2}
T {4 units of 2.13 fF, perimeter included} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 630 0 0 {name=MSW2_C w=0.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 630 0 0 {name=l63 sig_type=std_logic lab=trim_held2}
C {lab_pin.sym} 440 600 0 1 {name=l64 sig_type=std_logic lab=xc_load2}
C {lab_pin.sym} 440 660 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 760 0 0 {name=CL3_C model=cap_cmim w=3.32e-6 l=3.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 730 0 0 {name=l67 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 790 0 0 {name=l68 sig_type=std_logic lab=xc_load3}
T {8 units of 2.13 fF, perimeter included} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 850 0 0 {name=MSW3_C w=1.2u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 850 0 0 {name=l69 sig_type=std_logic lab=trim_held3}
C {lab_pin.sym} 440 820 0 1 {name=l70 sig_type=std_logic lab=xc_load3}
C {lab_pin.sym} 440 880 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 850 0 1 {name=l72 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 980 0 0 {name=CL4_C model=cap_cmim w=4.715e-6 l=4.715e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 950 0 0 {name=l73 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 1010 0 0 {name=l74 sig_type=std_logic lab=xc_load4}
T {16 units of 2.13 fF, perimeter included} 440 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1070 0 0 {name=MSW4_C w=2.4u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l75 sig_type=std_logic lab=trim_held4}
C {lab_pin.sym} 440 1040 0 1 {name=l76 sig_type=std_logic lab=xc_load4}
C {lab_pin.sym} 440 1100 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1070 0 1 {name=l78 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CL5_C model=cap_cmim w=6.69e-6 l=6.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l79 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 1230 0 0 {name=l80 sig_type=std_logic lab=xc_load5}
T {32 units of 2.13 fF, perimeter included} 440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1290 0 0 {name=MSW5_C w=4.8u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l81 sig_type=std_logic lab=trim_held5}
C {lab_pin.sym} 440 1260 0 1 {name=l82 sig_type=std_logic lab=xc_load5}
C {lab_pin.sym} 440 1320 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1290 0 1 {name=l84 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1420 0 0 {name=CL6_C model=cap_cmim w=9.47e-6 l=9.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1390 0 0 {name=l85 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 1450 0 0 {name=l86 sig_type=std_logic lab=xc_load6}
T {64 units, 0.3 % under so the 63 to 64 step at ss stays within 12 ps} 440 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1510 0 0 {name=MSW6_C w=9.6u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1510 0 0 {name=l87 sig_type=std_logic lab=trim_held6}
C {lab_pin.sym} 440 1480 0 1 {name=l88 sig_type=std_logic lab=xc_load6}
C {lab_pin.sym} 440 1540 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1510 0 1 {name=l90 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1640 0 0 {name=CL7_C model=cap_cmim w=13.42e-6 l=13.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1610 0 0 {name=l91 sig_type=std_logic lab=xc}
C {lab_pin.sym} 400 1670 0 0 {name=l92 sig_type=std_logic lab=xc_load7}
T {128 units, 0.2 % under so the 127 to 128 step matches the others} 440 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1730 0 0 {name=MSW7_C w=19.2u l=0.13u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1730 0 0 {name=l93 sig_type=std_logic lab=trim_held7}
C {lab_pin.sym} 440 1700 0 1 {name=l94 sig_type=std_logic lab=xc_load7}
C {lab_pin.sym} 440 1760 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1730 0 1 {name=l96 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 480 1720 0 0 0.2 0.2 {}
T {phase inverter} 1500 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=MPB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -560 0 0 {name=l97 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1520 -530 0 1 {name=l98 sig_type=std_logic lab=yc_b}
C {lab_pin.sym} 1520 -590 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -560 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {drives the stage d driver} 1560 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -440 0 0 {name=MNB w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -440 0 0 {name=l101 sig_type=std_logic lab=yc}
C {lab_pin.sym} 1520 -470 0 1 {name=l102 sig_type=std_logic lab=yc_b}
C {lab_pin.sym} 1520 -410 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -440 0 1 {name=l104 sig_type=std_logic lab=vss}
T {drives the stage d driver} 1560 -450 0 0 0.2 0.2 {}
T {stage d, rises with in} 1900 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -560 0 0 {name=MPD_D w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -560 0 0 {name=l105 sig_type=std_logic lab=yc_b}
C {lab_pin.sym} 1920 -530 0 1 {name=l106 sig_type=std_logic lab=xd_drv}
C {lab_pin.sym} 1920 -590 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -560 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {charges the node, small share of its resistance} 1960 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -440 0 0 {name=MND_D w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -440 0 0 {name=l109 sig_type=std_logic lab=yc_b}
C {lab_pin.sym} 1920 -470 0 1 {name=l110 sig_type=std_logic lab=xd_drv}
C {lab_pin.sym} 1920 -410 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -440 0 1 {name=l112 sig_type=std_logic lab=vss}
T {discharges the node, untimed edge} 1960 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -500 0 0 {name=RD w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -530 0 0 {name=l113 sig_type=std_logic lab=xd_drv}
C {lab_pin.sym} 2100 -470 0 0 {name=l114 sig_type=std_logic lab=xd_mid}
T {sets the step} 2140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 -340 0 0 {name=RSD w=1e-6 l=10e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -370 0 0 {name=l115 sig_type=std_logic lab=xd_mid}
C {lab_pin.sym} 2100 -310 0 0 {name=l116 sig_type=std_logic lab=xd}
T {rsil share makes the node slower when hot, toward the tap path} 2140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MPC_D w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -560 0 0 {name=l117 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2320 -530 0 1 {name=l118 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 2320 -590 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 -560 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {wide, least lag and drift at ss with no degeneration} 2360 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -440 0 0 {name=MNC_D w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -440 0 0 {name=l121 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2320 -470 0 1 {name=l122 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 2320 -410 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -440 0 1 {name=l124 sig_type=std_logic lab=vss}
T {wide, least lag and drift at ss with no degeneration} 2360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -760 0 0 {name=MPS_D w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -760 0 0 {name=l129 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 2520 -730 0 1 {name=l130 sig_type=std_logic lab=yd}
C {lab_pin.sym} 2520 -790 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -760 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {light load on the comparator} 2560 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -640 0 0 {name=MNS_D w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -640 0 0 {name=l133 sig_type=std_logic lab=xd_cmp}
C {lab_pin.sym} 2520 -670 0 1 {name=l134 sig_type=std_logic lab=yd}
C {lab_pin.sym} 2520 -610 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -640 0 1 {name=l136 sig_type=std_logic lab=vss}
T {light load on the comparator} 2560 -650 0 0 0.2 0.2 {}
C {capa.sym} 2700 -500 0 0 {name=CW_D m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 -530 0 0 {name=l137 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2700 -470 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire load} 2720 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -240 0 0 {name=MBY_D w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -240 0 0 {name=l139 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 2720 -270 0 1 {name=l140 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2720 -210 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -240 0 1 {name=l142 sig_type=std_logic lab=vss}
T {empties the node while the latches are open, so each rise starts from vss} 2760 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=CB_D model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l143 sig_type=std_logic lab=xd}
C {lab_pin.sym} 2300 -70 0 0 {name=l144 sig_type=std_logic lab=vss}
T {fixed load keeps the delay nearly linear in the trim load} 2340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 100 0 0 {name=CL0_D model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l145 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 130 0 0 {name=l146 sig_type=std_logic lab=xd_load0}
T {1 unit of 2.13 fF, perimeter included} 1940 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 190 0 0 {name=MSW0_D w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 190 0 0 {name=l147 sig_type=std_logic lab=trim_held0}
C {lab_pin.sym} 1940 160 0 1 {name=l148 sig_type=std_logic lab=xd_load0}
C {lab_pin.sym} 1940 220 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 190 0 1 {name=l150 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 320 0 0 {name=CL1_D model=cap_cmim w=1.635e-6 l=1.635e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 290 0 0 {name=l151 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 350 0 0 {name=l152 sig_type=std_logic lab=xd_load1}
T {2 units of 2.13 fF, perimeter included} 1940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 410 0 0 {name=MSW1_D w=0.3u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 410 0 0 {name=l153 sig_type=std_logic lab=trim_held1}
C {lab_pin.sym} 1940 380 0 1 {name=l154 sig_type=std_logic lab=xd_load1}
C {lab_pin.sym} 1940 440 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 410 0 1 {name=l156 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 540 0 0 {name=CL2_D model=cap_cmim w=2.33e-6 l=2.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 510 0 0 {name=l157 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 570 0 0 {name=l158 sig_type=std_logic lab=xd_load2}
T {4 units of 2.13 fF, perimeter included} 1940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 630 0 0 {name=MSW2_D w=0.6u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l159 sig_type=std_logic lab=trim_held2}
C {lab_pin.sym} 1940 600 0 1 {name=l160 sig_type=std_logic lab=xd_load2}
C {lab_pin.sym} 1940 660 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 630 0 1 {name=l162 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 760 0 0 {name=CL3_D model=cap_cmim w=3.32e-6 l=3.32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 730 0 0 {name=l163 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 790 0 0 {name=l164 sig_type=std_logic lab=xd_load3}
T {8 units of 2.13 fF, perimeter included} 1940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 850 0 0 {name=MSW3_D w=1.2u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 850 0 0 {name=l165 sig_type=std_logic lab=trim_held3}
C {lab_pin.sym} 1940 820 0 1 {name=l166 sig_type=std_logic lab=xd_load3}
C {lab_pin.sym} 1940 880 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 850 0 1 {name=l168 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 980 0 0 {name=CL4_D model=cap_cmim w=4.715e-6 l=4.715e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 950 0 0 {name=l169 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 1010 0 0 {name=l170 sig_type=std_logic lab=xd_load4}
T {16 units of 2.13 fF, perimeter included} 1940 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1070 0 0 {name=MSW4_D w=2.4u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 0 {name=l171 sig_type=std_logic lab=trim_held4}
C {lab_pin.sym} 1940 1040 0 1 {name=l172 sig_type=std_logic lab=xd_load4}
C {lab_pin.sym} 1940 1100 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1070 0 1 {name=l174 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1200 0 0 {name=CL5_D model=cap_cmim w=6.69e-6 l=6.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1170 0 0 {name=l175 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 1230 0 0 {name=l176 sig_type=std_logic lab=xd_load5}
T {32 units of 2.13 fF, perimeter included} 1940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1290 0 0 {name=MSW5_D w=4.8u l=0.13u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1290 0 0 {name=l177 sig_type=std_logic lab=trim_held5}
C {lab_pin.sym} 1940 1260 0 1 {name=l178 sig_type=std_logic lab=xd_load5}
C {lab_pin.sym} 1940 1320 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1290 0 1 {name=l180 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1420 0 0 {name=CL6_D model=cap_cmim w=9.47e-6 l=9.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 0 {name=l181 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 1450 0 0 {name=l182 sig_type=std_logic lab=xd_load6}
T {64 units, 0.3 % under so the 63 to 64 step at ss stays within 12 ps} 1940 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1510 0 0 {name=MSW6_D w=9.6u l=0.13u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1510 0 0 {name=l183 sig_type=std_logic lab=trim_held6}
C {lab_pin.sym} 1940 1480 0 1 {name=l184 sig_type=std_logic lab=xd_load6}
C {lab_pin.sym} 1940 1540 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1510 0 1 {name=l186 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1640 0 0 {name=CL7_D model=cap_cmim w=13.42e-6 l=13.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1610 0 0 {name=l187 sig_type=std_logic lab=xd}
C {lab_pin.sym} 1900 1670 0 0 {name=l188 sig_type=std_logic lab=xd_load7}
T {128 units, 0.2 % under so the 127 to 128 step matches the others} 1940 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1730 0 0 {name=MSW7_D w=19.2u l=0.13u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1730 0 0 {name=l189 sig_type=std_logic lab=trim_held7}
C {lab_pin.sym} 1940 1700 0 1 {name=l190 sig_type=std_logic lab=xd_load7}
C {lab_pin.sym} 1940 1760 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1730 0 1 {name=l192 sig_type=std_logic lab=vss}
T {one 0.15u finger per unit capacitor} 1980 1720 0 0 0.2 0.2 {}
T {output driver} 3000 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -560 0 0 {name=MPO1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -560 0 0 {name=l193 sig_type=std_logic lab=yd}
C {lab_pin.sym} 3020 -530 0 1 {name=l194 sig_type=std_logic lab=yd_b}
C {lab_pin.sym} 3020 -590 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -560 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {drives the output stage} 3060 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -440 0 0 {name=MNO1 w=0.75u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -440 0 0 {name=l197 sig_type=std_logic lab=yd}
C {lab_pin.sym} 3020 -470 0 1 {name=l198 sig_type=std_logic lab=yd_b}
C {lab_pin.sym} 3020 -410 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -440 0 1 {name=l200 sig_type=std_logic lab=vss}
T {drives the output stage} 3060 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -560 0 0 {name=MPO w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -560 0 0 {name=l201 sig_type=std_logic lab=yd_b}
C {lab_pin.sym} 3320 -530 0 1 {name=l202 sig_type=std_logic lab=out}
C {lab_pin.sym} 3320 -590 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -560 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {two StrongARM clocks and an inverter} 3360 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -440 0 0 {name=MNO w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -440 0 0 {name=l205 sig_type=std_logic lab=yd_b}
C {lab_pin.sym} 3320 -470 0 1 {name=l206 sig_type=std_logic lab=out}
C {lab_pin.sym} 3320 -410 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -440 0 1 {name=l208 sig_type=std_logic lab=vss}
T {two StrongARM clocks and an inverter} 3360 -450 0 0 0.2 0.2 {}
C {capa.sym} 3500 -500 0 0 {name=CW_OUT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 -530 0 0 {name=l209 sig_type=std_logic lab=out}
C {lab_pin.sym} 3500 -470 0 0 {name=l210 sig_type=std_logic lab=vss}
T {wire load} 3520 -510 0 0 0.2 0.2 {}
T {trim latches} 3000 100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 3060 200 0 0 {name=XEN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3000 180 0 0 {name=l211 sig_type=std_logic lab=in}
C {lab_pin.sym} 3000 220 0 0 {name=l212 sig_type=std_logic lab=yd}
C {lab_pin.sym} 3120 200 0 1 {name=l213 sig_type=std_logic lab=load_en}
T {open while in and yd are low, both nodes fallen} 3000 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 360 0 0 {name=XHOLD7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 380 0 0 {name=l214 sig_type=std_logic lab=trim7}
C {lab_pin.sym} 3010 340 0 0 {name=l215 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 340 0 1 {name=l216 sig_type=std_logic lab=trim_held7}
T {holds the bit while either node is high} 3040 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 500 0 0 {name=XHOLD6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 520 0 0 {name=l217 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 3010 480 0 0 {name=l218 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 480 0 1 {name=l219 sig_type=std_logic lab=trim_held6}
T {holds the bit while either node is high} 3040 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 640 0 0 {name=XHOLD5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 660 0 0 {name=l220 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 3010 620 0 0 {name=l221 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 620 0 1 {name=l222 sig_type=std_logic lab=trim_held5}
T {holds the bit while either node is high} 3040 680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 780 0 0 {name=XHOLD4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 800 0 0 {name=l223 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3010 760 0 0 {name=l224 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 760 0 1 {name=l225 sig_type=std_logic lab=trim_held4}
T {holds the bit while either node is high} 3040 820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 920 0 0 {name=XHOLD3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 940 0 0 {name=l226 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3010 900 0 0 {name=l227 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 900 0 1 {name=l228 sig_type=std_logic lab=trim_held3}
T {holds the bit while either node is high} 3040 960 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 1060 0 0 {name=XHOLD2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 1080 0 0 {name=l229 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3010 1040 0 0 {name=l230 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 1040 0 1 {name=l231 sig_type=std_logic lab=trim_held2}
T {holds the bit while either node is high} 3040 1100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 1200 0 0 {name=XHOLD1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 1220 0 0 {name=l232 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3010 1180 0 0 {name=l233 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 1180 0 1 {name=l234 sig_type=std_logic lab=trim_held1}
T {holds the bit while either node is high} 3040 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 3100 1340 0 0 {name=XHOLD0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3010 1360 0 0 {name=l235 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3010 1320 0 0 {name=l236 sig_type=std_logic lab=load_en}
C {lab_pin.sym} 3190 1320 0 1 {name=l237 sig_type=std_logic lab=trim_held0}
T {holds the bit while either node is high} 3040 1380 0 0 0.2 0.2 {}

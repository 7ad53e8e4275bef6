v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_gate   glitch-free gate of the four clocks} -400 -1000 0 0 0.4 0.4 {}
T {Each latch takes its enable from the latch of the phase before, so the gates open and close in the order I, Q, I-bar, Q-bar.} -400 -900 0 0 0.2 0.2 {}
T {The retiming flop has half a period to settle before the I latch opens.} -400 -870 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=cmos_ip}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=cmos_in}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=cmos_qp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=cmos_qn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=gate_en}
C {opin.sym} -400 -400 0 0 {name=p6 lab=gated_ip}
C {opin.sym} -400 -360 0 0 {name=p7 lab=gated_in}
C {opin.sym} -400 -320 0 0 {name=p8 lab=gated_qp}
C {opin.sym} -400 -280 0 0 {name=p9 lab=gated_qn}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -700 0 0 {name=XRT VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -720 0 0 {name=l1 lab=cmos_ip}
C {lab_pin.sym} -90 -700 0 0 {name=l2 lab=gate_en}
C {lab_pin.sym} -90 -680 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 90 -720 0 1 {name=l4 lab=en_retimed}
C {lab_pin.sym} 90 -700 0 1 {name=l5 lab=en_retimed_n}
T {retiming flop on the I clock} 120 -720 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 0 -200 0 0 {name=XL_ip VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -220 0 0 {name=l6 lab=cmos_ip}
C {lab_pin.sym} -90 -200 0 0 {name=l7 lab=en_retimed}
C {lab_pin.sym} -90 -180 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 90 -220 0 1 {name=l9 lab=en_i}
T {transparent while clock low} 120 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=cmos_ip}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=gb_ip}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=vdd}
T {2u pull-up balances the series pull-down} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPB_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=en_i}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=gb_ip}
C {lab_pin.sym} 220 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNA_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l18 lab=cmos_ip}
C {lab_pin.sym} 20 120 0 1 {name=l19 lab=gb_ip}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=st_ip}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=vss}
T {clock on the output-side device} 50 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNB_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=en_i}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=st_ip}
C {lab_pin.sym} 20 330 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 110 0 0 {name=MPG_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 110 0 0 {name=l26 lab=gb_ip}
C {lab_pin.sym} 420 140 0 1 {name=l27 lab=gated_ip}
C {lab_pin.sym} 420 80 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 420 110 0 1 {name=l29 lab=vdd}
T {1.2u pull-down balances rise and fall} 450 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNG_ip w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=gb_ip}
C {lab_pin.sym} 420 170 0 1 {name=l31 lab=gated_ip}
C {lab_pin.sym} 420 230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l33 lab=vss}
C {capa.sym} 400 450 0 0 {name=CW_ip m=1 value=5f}
C {lab_pin.sym} 400 420 0 0 {name=l34 lab=gated_ip}
C {lab_pin.sym} 400 480 0 0 {name=l35 lab=vss}
T {wire load} 420 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 -400 0 0 {name=XDUMMY_qp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 -420 0 0 {name=l36 lab=cmos_qp}
C {lab_pin.sym} 610 -400 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 610 -380 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 790 -420 0 1 {name=l39 lab=spare_qp}
C {lab_pin.sym} 790 -400 0 1 {name=l40 lab=spare_qp_n}
T {dummy flop, matches I clock load} 820 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 700 -200 0 0 {name=XL_qp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 -220 0 0 {name=l41 lab=cmos_qp}
C {lab_pin.sym} 610 -200 0 0 {name=l42 lab=en_i}
C {lab_pin.sym} 610 -180 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 790 -220 0 1 {name=l44 lab=en_q}
T {transparent while clock low} 820 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPA_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l45 lab=cmos_qp}
C {lab_pin.sym} 720 30 0 1 {name=l46 lab=gb_qp}
C {lab_pin.sym} 720 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l48 lab=vdd}
T {2u pull-up balances the series pull-down} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPB_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l49 lab=en_q}
C {lab_pin.sym} 920 30 0 1 {name=l50 lab=gb_qp}
C {lab_pin.sym} 920 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MNA_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l53 lab=cmos_qp}
C {lab_pin.sym} 720 120 0 1 {name=l54 lab=gb_qp}
C {lab_pin.sym} 720 180 0 1 {name=l55 lab=st_qp}
C {lab_pin.sym} 720 150 0 1 {name=l56 lab=vss}
T {clock on the output-side device} 750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNB_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l57 lab=en_q}
C {lab_pin.sym} 720 270 0 1 {name=l58 lab=st_qp}
C {lab_pin.sym} 720 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 110 0 0 {name=MPG_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 110 0 0 {name=l61 lab=gb_qp}
C {lab_pin.sym} 1120 140 0 1 {name=l62 lab=gated_qp}
C {lab_pin.sym} 1120 80 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1120 110 0 1 {name=l64 lab=vdd}
T {1.2u pull-down balances rise and fall} 1150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNG_qp w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l65 lab=gb_qp}
C {lab_pin.sym} 1120 170 0 1 {name=l66 lab=gated_qp}
C {lab_pin.sym} 1120 230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l68 lab=vss}
C {capa.sym} 1100 450 0 0 {name=CW_qp m=1 value=5f}
C {lab_pin.sym} 1100 420 0 0 {name=l69 lab=gated_qp}
C {lab_pin.sym} 1100 480 0 0 {name=l70 lab=vss}
T {wire load} 1120 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 -400 0 0 {name=XDUMMY_in VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 -420 0 0 {name=l71 lab=cmos_in}
C {lab_pin.sym} 1310 -400 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1310 -380 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1490 -420 0 1 {name=l74 lab=spare_in}
C {lab_pin.sym} 1490 -400 0 1 {name=l75 lab=spare_in_n}
T {dummy flop, matches I clock load} 1520 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1400 -200 0 0 {name=XL_in VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 -220 0 0 {name=l76 lab=cmos_in}
C {lab_pin.sym} 1310 -200 0 0 {name=l77 lab=en_q}
C {lab_pin.sym} 1310 -180 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1490 -220 0 1 {name=l79 lab=en_ib}
T {transparent while clock low} 1520 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPA_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l80 lab=cmos_in}
C {lab_pin.sym} 1420 30 0 1 {name=l81 lab=gb_in}
C {lab_pin.sym} 1420 -30 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l83 lab=vdd}
T {2u pull-up balances the series pull-down} 1450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPB_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l84 lab=en_ib}
C {lab_pin.sym} 1620 30 0 1 {name=l85 lab=gb_in}
C {lab_pin.sym} 1620 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MNA_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l88 lab=cmos_in}
C {lab_pin.sym} 1420 120 0 1 {name=l89 lab=gb_in}
C {lab_pin.sym} 1420 180 0 1 {name=l90 lab=st_in}
C {lab_pin.sym} 1420 150 0 1 {name=l91 lab=vss}
T {clock on the output-side device} 1450 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNB_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l92 lab=en_ib}
C {lab_pin.sym} 1420 270 0 1 {name=l93 lab=st_in}
C {lab_pin.sym} 1420 330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 110 0 0 {name=MPG_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 110 0 0 {name=l96 lab=gb_in}
C {lab_pin.sym} 1820 140 0 1 {name=l97 lab=gated_in}
C {lab_pin.sym} 1820 80 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1820 110 0 1 {name=l99 lab=vdd}
T {1.2u pull-down balances rise and fall} 1850 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNG_in w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l100 lab=gb_in}
C {lab_pin.sym} 1820 170 0 1 {name=l101 lab=gated_in}
C {lab_pin.sym} 1820 230 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l103 lab=vss}
C {capa.sym} 1800 450 0 0 {name=CW_in m=1 value=5f}
C {lab_pin.sym} 1800 420 0 0 {name=l104 lab=gated_in}
C {lab_pin.sym} 1800 480 0 0 {name=l105 lab=vss}
T {wire load} 1820 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 -400 0 0 {name=XDUMMY_qn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2010 -420 0 0 {name=l106 lab=cmos_qn}
C {lab_pin.sym} 2010 -400 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2010 -380 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 2190 -420 0 1 {name=l109 lab=spare_qn}
C {lab_pin.sym} 2190 -400 0 1 {name=l110 lab=spare_qn_n}
T {dummy flop, matches I clock load} 2220 -420 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 2100 -200 0 0 {name=XL_qn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2010 -220 0 0 {name=l111 lab=cmos_qn}
C {lab_pin.sym} 2010 -200 0 0 {name=l112 lab=en_ib}
C {lab_pin.sym} 2010 -180 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2190 -220 0 1 {name=l114 lab=en_qb}
T {transparent while clock low} 2220 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPA_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l115 lab=cmos_qn}
C {lab_pin.sym} 2120 30 0 1 {name=l116 lab=gb_qn}
C {lab_pin.sym} 2120 -30 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l118 lab=vdd}
T {2u pull-up balances the series pull-down} 2150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPB_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l119 lab=en_qb}
C {lab_pin.sym} 2320 30 0 1 {name=l120 lab=gb_qn}
C {lab_pin.sym} 2320 -30 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MNA_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l123 lab=cmos_qn}
C {lab_pin.sym} 2120 120 0 1 {name=l124 lab=gb_qn}
C {lab_pin.sym} 2120 180 0 1 {name=l125 lab=st_qn}
C {lab_pin.sym} 2120 150 0 1 {name=l126 lab=vss}
T {clock on the output-side device} 2150 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNB_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l127 lab=en_qb}
C {lab_pin.sym} 2120 270 0 1 {name=l128 lab=st_qn}
C {lab_pin.sym} 2120 330 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 110 0 0 {name=MPG_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 110 0 0 {name=l131 lab=gb_qn}
C {lab_pin.sym} 2520 140 0 1 {name=l132 lab=gated_qn}
C {lab_pin.sym} 2520 80 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2520 110 0 1 {name=l134 lab=vdd}
T {1.2u pull-down balances rise and fall} 2550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MNG_qn w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l135 lab=gb_qn}
C {lab_pin.sym} 2520 170 0 1 {name=l136 lab=gated_qn}
C {lab_pin.sym} 2520 230 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l138 lab=vss}
C {capa.sym} 2500 450 0 0 {name=CW_qn m=1 value=5f}
C {lab_pin.sym} 2500 420 0 0 {name=l139 lab=gated_qn}
C {lab_pin.sym} 2500 480 0 0 {name=l140 lab=vss}
T {wire load} 2520 440 0 0 0.2 0.2 {}

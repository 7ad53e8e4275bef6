v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_converter   oscillator to CMOS converters and taps} -400 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=osc_ip}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=osc_in}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=osc_qp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=osc_qn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=cmos_ip}
C {opin.sym} -400 -400 0 0 {name=p6 lab=cmos_in}
C {opin.sym} -400 -360 0 0 {name=p7 lab=cmos_qp}
C {opin.sym} -400 -320 0 0 {name=p8 lab=cmos_qn}
C {opin.sym} -400 -280 0 0 {name=p9 lab=tap_i}
C {opin.sym} -400 -240 0 0 {name=p10 lab=tap_q}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rhigh.sym} -200 100 0 0 {name=RREF w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 130 0 0 {name=l2 lab=nbias}
T {rhigh loses about 0.23 %/K, so the tails gain current when hot and trim the tap drift} -170 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 250 0 0 {name=MREF w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 250 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} -180 220 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} -180 280 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -180 250 0 1 {name=l6 lab=vss}
T {diode, long L for mirror accuracy} -150 230 0 0 0.2 0.2 {}
T {converter ip} 200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MLA_ip w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l7 lab=dio_ip}
C {lab_pin.sym} 220 -470 0 1 {name=l8 lab=dio_ip}
C {lab_pin.sym} 220 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -500 0 1 {name=l10 lab=vdd}
T {mirror load, 6u for matching} 250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MLB_ip w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l11 lab=dio_ip}
C {lab_pin.sym} 420 -470 0 1 {name=l12 lab=amp_ip}
C {lab_pin.sym} 420 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -500 0 1 {name=l14 lab=vdd}
T {mirror load output} 450 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MA_ip w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l15 lab=osc_ip}
C {lab_pin.sym} 220 -330 0 1 {name=l16 lab=dio_ip}
C {lab_pin.sym} 220 -270 0 1 {name=l17 lab=tail_ip}
C {lab_pin.sym} 220 -300 0 1 {name=l18 lab=vss}
T {input pair, 6u by 0.18u for matching, about 30 fF per oscillator node} 250 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MB_ip w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l19 lab=osc_in}
C {lab_pin.sym} 420 -330 0 1 {name=l20 lab=amp_ip}
C {lab_pin.sym} 420 -270 0 1 {name=l21 lab=tail_ip}
C {lab_pin.sym} 420 -300 0 1 {name=l22 lab=vss}
T {input pair} 450 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MT_ip w=9u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 320 -150 0 1 {name=l24 lab=tail_ip}
C {lab_pin.sym} 320 -90 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l26 lab=vss}
T {tail, 4.5 times the reference, so amp slews fast and mismatch after the pair costs less time} 350 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MP1_ip w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l27 lab=amp_ip}
C {lab_pin.sym} 220 90 0 1 {name=l28 lab=mid_ip}
C {lab_pin.sym} 220 30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 220 60 0 1 {name=l30 lab=vdd}
T {first stage on the high-impedance node, 3u for matching} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN1_ip w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l31 lab=amp_ip}
C {lab_pin.sym} 220 120 0 1 {name=l32 lab=mid_ip}
C {lab_pin.sym} 220 180 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=MP2_ip w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l35 lab=mid_ip}
C {lab_pin.sym} 520 90 0 1 {name=l36 lab=cmos_ip}
C {lab_pin.sym} 520 30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 520 60 0 1 {name=l38 lab=vdd}
T {2u pull-down, half the pull-up, balances rise and fall into the gate} 550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MN2_ip w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l39 lab=mid_ip}
C {lab_pin.sym} 520 120 0 1 {name=l40 lab=cmos_ip}
C {lab_pin.sym} 520 180 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -190 0 0 {name=MPT1_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -190 0 0 {name=l43 lab=cmos_ip}
C {lab_pin.sym} 820 -160 0 1 {name=l44 lab=tapb_ip}
C {lab_pin.sym} 820 -220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 -190 0 1 {name=l46 lab=vdd}
T {tap buffer on every phase so the four nodes match} 850 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNT1_ip w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l47 lab=cmos_ip}
C {lab_pin.sym} 820 -130 0 1 {name=l48 lab=tapb_ip}
C {lab_pin.sym} 820 -70 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MPT2_ip w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l51 lab=tapb_ip}
C {lab_pin.sym} 820 90 0 1 {name=l52 lab=tap_i}
C {lab_pin.sym} 820 30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 820 60 0 1 {name=l54 lab=vdd}
T {drives samplers and divider} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MNT2_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l55 lab=tapb_ip}
C {lab_pin.sym} 820 120 0 1 {name=l56 lab=tap_i}
C {lab_pin.sym} 820 180 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l58 lab=vss}
C {capa.sym} 500 350 0 0 {name=CW_ip m=1 value=5f}
C {lab_pin.sym} 500 320 0 0 {name=l59 lab=cmos_ip}
C {lab_pin.sym} 500 380 0 0 {name=l60 lab=vss}
T {wire load} 520 340 0 0 0.2 0.2 {}
C {capa.sym} 800 350 0 0 {name=CW_tap_ip m=1 value=20f}
C {lab_pin.sym} 800 320 0 0 {name=l61 lab=tap_i}
C {lab_pin.sym} 800 380 0 0 {name=l62 lab=vss}
T {wire load} 820 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 510 0 0 {name=MPX_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 630 510 0 0 {name=l63 lab=mid_ip}
C {lab_pin.sym} 670 540 0 1 {name=l64 lab=mid_in}
C {lab_pin.sym} 670 480 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 670 510 0 1 {name=l66 lab=vdd}
T {weak cross-coupling pulls complementary edges together and sets the duty cycle} 700 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 600 0 0 {name=MNX_ip w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 600 0 0 {name=l67 lab=mid_ip}
C {lab_pin.sym} 670 570 0 1 {name=l68 lab=mid_in}
C {lab_pin.sym} 670 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 670 600 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 510 0 0 {name=MPX_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 830 510 0 0 {name=l71 lab=mid_in}
C {lab_pin.sym} 870 540 0 1 {name=l72 lab=mid_ip}
C {lab_pin.sym} 870 480 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 870 510 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 600 0 0 {name=MNX_in w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 600 0 0 {name=l75 lab=mid_in}
C {lab_pin.sym} 870 570 0 1 {name=l76 lab=mid_ip}
C {lab_pin.sym} 870 630 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 870 600 0 1 {name=l78 lab=vss}
T {converter in} 1100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -500 0 0 {name=MLA_in w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -500 0 0 {name=l79 lab=dio_in}
C {lab_pin.sym} 1120 -470 0 1 {name=l80 lab=dio_in}
C {lab_pin.sym} 1120 -530 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1120 -500 0 1 {name=l82 lab=vdd}
T {mirror load, 6u for matching} 1150 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MLB_in w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l83 lab=dio_in}
C {lab_pin.sym} 1320 -470 0 1 {name=l84 lab=amp_in}
C {lab_pin.sym} 1320 -530 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 -500 0 1 {name=l86 lab=vdd}
T {mirror load output} 1350 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=MA_in w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l87 lab=osc_in}
C {lab_pin.sym} 1120 -330 0 1 {name=l88 lab=dio_in}
C {lab_pin.sym} 1120 -270 0 1 {name=l89 lab=tail_in}
C {lab_pin.sym} 1120 -300 0 1 {name=l90 lab=vss}
T {input pair, 6u by 0.18u for matching, about 30 fF per oscillator node} 1150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MB_in w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l91 lab=osc_ip}
C {lab_pin.sym} 1320 -330 0 1 {name=l92 lab=amp_in}
C {lab_pin.sym} 1320 -270 0 1 {name=l93 lab=tail_in}
C {lab_pin.sym} 1320 -300 0 1 {name=l94 lab=vss}
T {input pair} 1350 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MT_in w=9u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l95 lab=nbias}
C {lab_pin.sym} 1220 -150 0 1 {name=l96 lab=tail_in}
C {lab_pin.sym} 1220 -90 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l98 lab=vss}
T {tail, 4.5 times the reference, so amp slews fast and mismatch after the pair costs less time} 1250 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=MP1_in w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 60 0 0 {name=l99 lab=amp_in}
C {lab_pin.sym} 1120 90 0 1 {name=l100 lab=mid_in}
C {lab_pin.sym} 1120 30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1120 60 0 1 {name=l102 lab=vdd}
T {first stage on the high-impedance node, 3u for matching} 1150 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=MN1_in w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l103 lab=amp_in}
C {lab_pin.sym} 1120 120 0 1 {name=l104 lab=mid_in}
C {lab_pin.sym} 1120 180 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=MP2_in w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 60 0 0 {name=l107 lab=mid_in}
C {lab_pin.sym} 1420 90 0 1 {name=l108 lab=cmos_in}
C {lab_pin.sym} 1420 30 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 60 0 1 {name=l110 lab=vdd}
T {2u pull-down, half the pull-up, balances rise and fall into the gate} 1450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN2_in w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l111 lab=mid_in}
C {lab_pin.sym} 1420 120 0 1 {name=l112 lab=cmos_in}
C {lab_pin.sym} 1420 180 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -190 0 0 {name=MPT1_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -190 0 0 {name=l115 lab=cmos_in}
C {lab_pin.sym} 1720 -160 0 1 {name=l116 lab=tapb_in}
C {lab_pin.sym} 1720 -220 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1720 -190 0 1 {name=l118 lab=vdd}
T {tap buffer on every phase so the four nodes match} 1750 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MNT1_in w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -100 0 0 {name=l119 lab=cmos_in}
C {lab_pin.sym} 1720 -130 0 1 {name=l120 lab=tapb_in}
C {lab_pin.sym} 1720 -70 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 60 0 0 {name=MPT2_in w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 60 0 0 {name=l123 lab=tapb_in}
C {lab_pin.sym} 1720 90 0 1 {name=l124 lab=spare_in}
C {lab_pin.sym} 1720 30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1720 60 0 1 {name=l126 lab=vdd}
T {drives samplers and divider} 1750 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MNT2_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 150 0 0 {name=l127 lab=tapb_in}
C {lab_pin.sym} 1720 120 0 1 {name=l128 lab=spare_in}
C {lab_pin.sym} 1720 180 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1720 150 0 1 {name=l130 lab=vss}
C {capa.sym} 1400 350 0 0 {name=CW_in m=1 value=5f}
C {lab_pin.sym} 1400 320 0 0 {name=l131 lab=cmos_in}
C {lab_pin.sym} 1400 380 0 0 {name=l132 lab=vss}
T {wire load} 1420 340 0 0 0.2 0.2 {}
T {converter qp} 2000 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MLA_qp w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -500 0 0 {name=l133 lab=dio_qp}
C {lab_pin.sym} 2020 -470 0 1 {name=l134 lab=dio_qp}
C {lab_pin.sym} 2020 -530 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2020 -500 0 1 {name=l136 lab=vdd}
T {mirror load, 6u for matching} 2050 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=MLB_qp w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -500 0 0 {name=l137 lab=dio_qp}
C {lab_pin.sym} 2220 -470 0 1 {name=l138 lab=amp_qp}
C {lab_pin.sym} 2220 -530 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2220 -500 0 1 {name=l140 lab=vdd}
T {mirror load output} 2250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MA_qp w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l141 lab=osc_qp}
C {lab_pin.sym} 2020 -330 0 1 {name=l142 lab=dio_qp}
C {lab_pin.sym} 2020 -270 0 1 {name=l143 lab=tail_qp}
C {lab_pin.sym} 2020 -300 0 1 {name=l144 lab=vss}
T {input pair, 6u by 0.18u for matching, about 30 fF per oscillator node} 2050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=MB_qp w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -300 0 0 {name=l145 lab=osc_qn}
C {lab_pin.sym} 2220 -330 0 1 {name=l146 lab=amp_qp}
C {lab_pin.sym} 2220 -270 0 1 {name=l147 lab=tail_qp}
C {lab_pin.sym} 2220 -300 0 1 {name=l148 lab=vss}
T {input pair} 2250 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -120 0 0 {name=MT_qp w=9u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -120 0 0 {name=l149 lab=nbias}
C {lab_pin.sym} 2120 -150 0 1 {name=l150 lab=tail_qp}
C {lab_pin.sym} 2120 -90 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2120 -120 0 1 {name=l152 lab=vss}
T {tail, 4.5 times the reference, so amp slews fast and mismatch after the pair costs less time} 2150 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 60 0 0 {name=MP1_qp w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 60 0 0 {name=l153 lab=amp_qp}
C {lab_pin.sym} 2020 90 0 1 {name=l154 lab=mid_qp}
C {lab_pin.sym} 2020 30 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2020 60 0 1 {name=l156 lab=vdd}
T {first stage on the high-impedance node, 3u for matching} 2050 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=MN1_qp w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l157 lab=amp_qp}
C {lab_pin.sym} 2020 120 0 1 {name=l158 lab=mid_qp}
C {lab_pin.sym} 2020 180 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 60 0 0 {name=MP2_qp w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 60 0 0 {name=l161 lab=mid_qp}
C {lab_pin.sym} 2320 90 0 1 {name=l162 lab=cmos_qp}
C {lab_pin.sym} 2320 30 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2320 60 0 1 {name=l164 lab=vdd}
T {2u pull-down, half the pull-up, balances rise and fall into the gate} 2350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MN2_qp w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 150 0 0 {name=l165 lab=mid_qp}
C {lab_pin.sym} 2320 120 0 1 {name=l166 lab=cmos_qp}
C {lab_pin.sym} 2320 180 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2320 150 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -190 0 0 {name=MPT1_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -190 0 0 {name=l169 lab=cmos_qp}
C {lab_pin.sym} 2620 -160 0 1 {name=l170 lab=tapb_qp}
C {lab_pin.sym} 2620 -220 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2620 -190 0 1 {name=l172 lab=vdd}
T {tap buffer on every phase so the four nodes match} 2650 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=MNT1_qp w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=l173 lab=cmos_qp}
C {lab_pin.sym} 2620 -130 0 1 {name=l174 lab=tapb_qp}
C {lab_pin.sym} 2620 -70 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2620 -100 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 60 0 0 {name=MPT2_qp w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 60 0 0 {name=l177 lab=tapb_qp}
C {lab_pin.sym} 2620 90 0 1 {name=l178 lab=tap_q}
C {lab_pin.sym} 2620 30 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2620 60 0 1 {name=l180 lab=vdd}
T {drives samplers and divider} 2650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MNT2_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 150 0 0 {name=l181 lab=tapb_qp}
C {lab_pin.sym} 2620 120 0 1 {name=l182 lab=tap_q}
C {lab_pin.sym} 2620 180 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2620 150 0 1 {name=l184 lab=vss}
C {capa.sym} 2300 350 0 0 {name=CW_qp m=1 value=5f}
C {lab_pin.sym} 2300 320 0 0 {name=l185 lab=cmos_qp}
C {lab_pin.sym} 2300 380 0 0 {name=l186 lab=vss}
T {wire load} 2320 340 0 0 0.2 0.2 {}
C {capa.sym} 2600 350 0 0 {name=CW_tap_qp m=1 value=20f}
C {lab_pin.sym} 2600 320 0 0 {name=l187 lab=tap_q}
C {lab_pin.sym} 2600 380 0 0 {name=l188 lab=vss}
T {wire load} 2620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 510 0 0 {name=MPX_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2430 510 0 0 {name=l189 lab=mid_qp}
C {lab_pin.sym} 2470 540 0 1 {name=l190 lab=mid_qn}
C {lab_pin.sym} 2470 480 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2470 510 0 1 {name=l192 lab=vdd}
T {weak cross-coupling pulls complementary edges together and sets the duty cycle} 2500 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 600 0 0 {name=MNX_qp w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 600 0 0 {name=l193 lab=mid_qp}
C {lab_pin.sym} 2470 570 0 1 {name=l194 lab=mid_qn}
C {lab_pin.sym} 2470 630 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2470 600 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 510 0 0 {name=MPX_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2630 510 0 0 {name=l197 lab=mid_qn}
C {lab_pin.sym} 2670 540 0 1 {name=l198 lab=mid_qp}
C {lab_pin.sym} 2670 480 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2670 510 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 600 0 0 {name=MNX_qn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2630 600 0 0 {name=l201 lab=mid_qn}
C {lab_pin.sym} 2670 570 0 1 {name=l202 lab=mid_qp}
C {lab_pin.sym} 2670 630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2670 600 0 1 {name=l204 lab=vss}
T {converter qn} 2900 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -500 0 0 {name=MLA_qn w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 -500 0 0 {name=l205 lab=dio_qn}
C {lab_pin.sym} 2920 -470 0 1 {name=l206 lab=dio_qn}
C {lab_pin.sym} 2920 -530 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2920 -500 0 1 {name=l208 lab=vdd}
T {mirror load, 6u for matching} 2950 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -500 0 0 {name=MLB_qn w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -500 0 0 {name=l209 lab=dio_qn}
C {lab_pin.sym} 3120 -470 0 1 {name=l210 lab=amp_qn}
C {lab_pin.sym} 3120 -530 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 3120 -500 0 1 {name=l212 lab=vdd}
T {mirror load output} 3150 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -300 0 0 {name=MA_qn w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -300 0 0 {name=l213 lab=osc_qn}
C {lab_pin.sym} 2920 -330 0 1 {name=l214 lab=dio_qn}
C {lab_pin.sym} 2920 -270 0 1 {name=l215 lab=tail_qn}
C {lab_pin.sym} 2920 -300 0 1 {name=l216 lab=vss}
T {input pair, 6u by 0.18u for matching, about 30 fF per oscillator node} 2950 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -300 0 0 {name=MB_qn w=6u l=0.18u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -300 0 0 {name=l217 lab=osc_qp}
C {lab_pin.sym} 3120 -330 0 1 {name=l218 lab=amp_qn}
C {lab_pin.sym} 3120 -270 0 1 {name=l219 lab=tail_qn}
C {lab_pin.sym} 3120 -300 0 1 {name=l220 lab=vss}
T {input pair} 3150 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -120 0 0 {name=MT_qn w=9u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -120 0 0 {name=l221 lab=nbias}
C {lab_pin.sym} 3020 -150 0 1 {name=l222 lab=tail_qn}
C {lab_pin.sym} 3020 -90 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3020 -120 0 1 {name=l224 lab=vss}
T {tail, 4.5 times the reference, so amp slews fast and mismatch after the pair costs less time} 3050 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 60 0 0 {name=MP1_qn w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 60 0 0 {name=l225 lab=amp_qn}
C {lab_pin.sym} 2920 90 0 1 {name=l226 lab=mid_qn}
C {lab_pin.sym} 2920 30 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2920 60 0 1 {name=l228 lab=vdd}
T {first stage on the high-impedance node, 3u for matching} 2950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 150 0 0 {name=MN1_qn w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 150 0 0 {name=l229 lab=amp_qn}
C {lab_pin.sym} 2920 120 0 1 {name=l230 lab=mid_qn}
C {lab_pin.sym} 2920 180 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2920 150 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 60 0 0 {name=MP2_qn w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 60 0 0 {name=l233 lab=mid_qn}
C {lab_pin.sym} 3220 90 0 1 {name=l234 lab=cmos_qn}
C {lab_pin.sym} 3220 30 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 3220 60 0 1 {name=l236 lab=vdd}
T {2u pull-down, half the pull-up, balances rise and fall into the gate} 3250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 150 0 0 {name=MN2_qn w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 150 0 0 {name=l237 lab=mid_qn}
C {lab_pin.sym} 3220 120 0 1 {name=l238 lab=cmos_qn}
C {lab_pin.sym} 3220 180 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 3220 150 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -190 0 0 {name=MPT1_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -190 0 0 {name=l241 lab=cmos_qn}
C {lab_pin.sym} 3520 -160 0 1 {name=l242 lab=tapb_qn}
C {lab_pin.sym} 3520 -220 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 3520 -190 0 1 {name=l244 lab=vdd}
T {tap buffer on every phase so the four nodes match} 3550 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=MNT1_qn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 -100 0 0 {name=l245 lab=cmos_qn}
C {lab_pin.sym} 3520 -130 0 1 {name=l246 lab=tapb_qn}
C {lab_pin.sym} 3520 -70 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 3520 -100 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 60 0 0 {name=MPT2_qn w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 60 0 0 {name=l249 lab=tapb_qn}
C {lab_pin.sym} 3520 90 0 1 {name=l250 lab=spare_qn}
C {lab_pin.sym} 3520 30 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 3520 60 0 1 {name=l252 lab=vdd}
T {drives samplers and divider} 3550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 150 0 0 {name=MNT2_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 150 0 0 {name=l253 lab=tapb_qn}
C {lab_pin.sym} 3520 120 0 1 {name=l254 lab=spare_qn}
C {lab_pin.sym} 3520 180 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3520 150 0 1 {name=l256 lab=vss}
C {capa.sym} 3200 350 0 0 {name=CW_qn m=1 value=5f}
C {lab_pin.sym} 3200 320 0 0 {name=l257 lab=cmos_qn}
C {lab_pin.sym} 3200 380 0 0 {name=l258 lab=vss}
T {wire load} 3220 340 0 0 0.2 0.2 {}

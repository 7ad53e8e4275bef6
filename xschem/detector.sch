v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {# ====================================================================} -400 -1000 0 0 0.3 0.3 {}
T {# detector.sch   Bang-bang phase detector, I and Q samplers} -400 -970 0 0 0.3 0.3 {}
T {# ====================================================================} -400 -940 0 0 0.3 0.3 {}
C {ipin.sym} -380 -860 0 0 {name=p1 lab=strobe}
C {ipin.sym} -380 -820 0 0 {name=p2 lab=tap_i}
C {ipin.sym} -380 -780 0 0 {name=p3 lab=tap_q}
C {opin.sym} -380 -740 0 0 {name=p4 lab=bb_i}
C {opin.sym} -380 -700 0 0 {name=p5 lab=bb_q}
C {opin.sym} -380 -660 0 0 {name=p6 lab=clk_det}
C {iopin.sym} -380 -620 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -580 0 0 {name=p8 lab=vss}
T {STROBE BUFFERS} -100 -900 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 -800 0 0 {name=XINS VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -800 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} 40 -800 0 1 {name=l2 lab=strobe_b}
T {light load on delay_trim} -40 -760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 -800 0 0 {name=XINC VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -800 0 0 {name=l3 lab=strobe_b}
C {lab_pin.sym} 240 -800 0 1 {name=l4 lab=clk_sa}
T {drives both samplers alike} 160 -760 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 -700 0 0 {name=XIND VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -700 0 0 {name=l5 lab=strobe_b}
C {lab_pin.sym} 240 -700 0 1 {name=l6 lab=clk_det}
T {clk_det in phase with strobe} 160 -660 0 0 0.2 0.2 {}
C {capa.sym} 400 -780 0 0 {name=CW1 m=1 value=8f}
C {lab_pin.sym} 400 -810 0 0 {name=l7 lab=clk_sa}
C {lab_pin.sym} 400 -750 0 0 {name=l8 lab=vss}
T {wire load} 420 -790 0 0 0.2 0.2 {}
C {capa.sym} 100 -680 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 100 -710 0 0 {name=l9 lab=strobe_b}
C {lab_pin.sym} 100 -650 0 0 {name=l10 lab=vss}
T {wire load} 120 -690 0 0 0.2 0.2 {}
T {MID-RAIL REFERENCE} 600 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 700 -800 0 0 {name=RT w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -830 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 700 -770 0 0 {name=l12 lab=vref}
T {21 k each, 29 uA} 720 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -700 0 0 {name=RB w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -730 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 700 -670 0 0 {name=l14 lab=vss}
T {matched to RT} 720 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -800 0 0 {name=CT model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -830 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 950 -770 0 0 {name=l16 lab=vref}
T {0.9 pF, absorbs kickback} 970 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -700 0 0 {name=CB model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -730 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 950 -670 0 0 {name=l18 lab=vss}
T {vref follows mid-rail on supply steps} 970 -710 0 0 0.2 0.2 {}
T {SAMPLER I} 0 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPOTI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l19 lab=clk_sa}
C {lab_pin.sym} 20 -370 0 1 {name=l20 lab=out_tap_i}
C {lab_pin.sym} 20 -430 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l22 lab=vdd}
T {precharge} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPORI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l23 lab=clk_sa}
C {lab_pin.sym} 620 -370 0 1 {name=l24 lab=out_ref_i}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l26 lab=vdd}
T {precharge} 640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPDTI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l27 lab=clk_sa}
C {lab_pin.sym} 20 -120 0 1 {name=l28 lab=drain_tap_i}
C {lab_pin.sym} 20 -180 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l30 lab=vdd}
T {clears memory on inner node} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPDRI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l31 lab=clk_sa}
C {lab_pin.sym} 620 -120 0 1 {name=l32 lab=drain_ref_i}
C {lab_pin.sym} 620 -180 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 -150 0 1 {name=l34 lab=vdd}
T {clears memory on inner node} 640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MPXTI w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l35 lab=out_ref_i}
C {lab_pin.sym} 220 -370 0 1 {name=l36 lab=out_tap_i}
C {lab_pin.sym} 220 -430 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 -400 0 1 {name=l38 lab=vdd}
T {regeneration} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPXRI w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l39 lab=out_tap_i}
C {lab_pin.sym} 420 -370 0 1 {name=l40 lab=out_ref_i}
C {lab_pin.sym} 420 -430 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l42 lab=vdd}
T {regeneration} 440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -270 0 0 {name=MNXTI w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -270 0 0 {name=l43 lab=out_ref_i}
C {lab_pin.sym} 220 -300 0 1 {name=l44 lab=out_tap_i}
C {lab_pin.sym} 220 -240 0 1 {name=l45 lab=drain_tap_i}
C {lab_pin.sym} 220 -270 0 1 {name=l46 lab=vss}
T {regeneration} 240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -270 0 0 {name=MNXRI w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -270 0 0 {name=l47 lab=out_tap_i}
C {lab_pin.sym} 420 -300 0 1 {name=l48 lab=out_ref_i}
C {lab_pin.sym} 420 -240 0 1 {name=l49 lab=drain_ref_i}
C {lab_pin.sym} 420 -270 0 1 {name=l50 lab=vss}
T {regeneration} 440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=MNITI w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l51 lab=tap_i}
C {lab_pin.sym} 220 -110 0 1 {name=l52 lab=drain_tap_i}
C {lab_pin.sym} 220 -50 0 1 {name=l53 lab=tail_i}
C {lab_pin.sym} 220 -80 0 1 {name=l54 lab=vss}
T {input pair, 4 mV sigma per device} 240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MNIRI w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l55 lab=vref}
C {lab_pin.sym} 420 -110 0 1 {name=l56 lab=drain_ref_i}
C {lab_pin.sym} 420 -50 0 1 {name=l57 lab=tail_i}
C {lab_pin.sym} 420 -80 0 1 {name=l58 lab=vss}
T {input pair, 4 mV sigma per device} 440 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MNTI w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l59 lab=clk_sa}
C {lab_pin.sym} 320 20 0 1 {name=l60 lab=tail_i}
C {lab_pin.sym} 320 80 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l62 lab=vss}
T {holds tail near 0 V for the vref branch} 340 30 0 0 0.2 0.2 {}
C {capa.sym} 800 -380 0 0 {name=CWTI m=1 value=1f}
C {lab_pin.sym} 800 -410 0 0 {name=l63 lab=out_tap_i}
C {lab_pin.sym} 800 -350 0 0 {name=l64 lab=vss}
T {wire load} 820 -390 0 0 0.2 0.2 {}
C {capa.sym} 900 -380 0 0 {name=CWRI m=1 value=1f}
C {lab_pin.sym} 900 -410 0 0 {name=l65 lab=out_ref_i}
C {lab_pin.sym} 900 -350 0 0 {name=l66 lab=vss}
T {wire load} 920 -390 0 0 0.2 0.2 {}
T {LATCH AND RETIME I} 1090 -480 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1030 -360 0 0 {name=XBTI VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 990 -360 0 0 {name=l67 lab=out_tap_i}
C {lab_pin.sym} 1070 -360 0 1 {name=l68 lab=set_i}
T {same load whatever the latch state} 990 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1030 -200 0 0 {name=XBRI VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 990 -200 0 0 {name=l69 lab=out_ref_i}
C {lab_pin.sym} 1070 -200 0 1 {name=l70 lab=reset_i}
T {same load whatever the latch state} 990 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1210 -360 0 0 {name=XLSI VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1150 -380 0 0 {name=l71 lab=set_i}
C {lab_pin.sym} 1150 -340 0 0 {name=l72 lab=hold_i}
C {lab_pin.sym} 1270 -360 0 1 {name=l73 lab=hold_i_b}
T {cleared when tap wins} 1170 -320 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1210 -200 0 0 {name=XLRI VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1150 -220 0 0 {name=l74 lab=reset_i}
C {lab_pin.sym} 1150 -180 0 0 {name=l75 lab=hold_i_b}
C {lab_pin.sym} 1270 -200 0 1 {name=l76 lab=hold_i}
T {cleared when vref wins} 1170 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1510 -300 0 0 {name=XFFI VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1420 -320 0 0 {name=l77 lab=strobe_b}
C {lab_pin.sym} 1420 -300 0 0 {name=l78 lab=hold_i}
C {lab_pin.sym} 1420 -280 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1600 -320 0 1 {name=l80 lab=bb_i}
C {lab_pin.sym} 1600 -300 0 1 {name=l81 lab=bb_i_b}
T {retimed on falling strobe} 1470 -260 0 0 0.2 0.2 {}
T {SAMPLER Q} 0 320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPOTQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=clk_sa}
C {lab_pin.sym} 20 430 0 1 {name=l83 lab=out_tap_q}
C {lab_pin.sym} 20 370 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l85 lab=vdd}
T {precharge} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPORQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l86 lab=clk_sa}
C {lab_pin.sym} 620 430 0 1 {name=l87 lab=out_ref_q}
C {lab_pin.sym} 620 370 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l89 lab=vdd}
T {precharge} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MPDTQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l90 lab=clk_sa}
C {lab_pin.sym} 20 680 0 1 {name=l91 lab=drain_tap_q}
C {lab_pin.sym} 20 620 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l93 lab=vdd}
T {clears memory on inner node} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 650 0 0 {name=MPDRQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 650 0 0 {name=l94 lab=clk_sa}
C {lab_pin.sym} 620 680 0 1 {name=l95 lab=drain_ref_q}
C {lab_pin.sym} 620 620 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 620 650 0 1 {name=l97 lab=vdd}
T {clears memory on inner node} 640 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPXTQ w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l98 lab=out_ref_q}
C {lab_pin.sym} 220 430 0 1 {name=l99 lab=out_tap_q}
C {lab_pin.sym} 220 370 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l101 lab=vdd}
T {regeneration} 240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPXRQ w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l102 lab=out_tap_q}
C {lab_pin.sym} 420 430 0 1 {name=l103 lab=out_ref_q}
C {lab_pin.sym} 420 370 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l105 lab=vdd}
T {regeneration} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 530 0 0 {name=MNXTQ w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 530 0 0 {name=l106 lab=out_ref_q}
C {lab_pin.sym} 220 500 0 1 {name=l107 lab=out_tap_q}
C {lab_pin.sym} 220 560 0 1 {name=l108 lab=drain_tap_q}
C {lab_pin.sym} 220 530 0 1 {name=l109 lab=vss}
T {regeneration} 240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 530 0 0 {name=MNXRQ w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 530 0 0 {name=l110 lab=out_tap_q}
C {lab_pin.sym} 420 500 0 1 {name=l111 lab=out_ref_q}
C {lab_pin.sym} 420 560 0 1 {name=l112 lab=drain_ref_q}
C {lab_pin.sym} 420 530 0 1 {name=l113 lab=vss}
T {regeneration} 440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MNITQ w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 720 0 0 {name=l114 lab=tap_q}
C {lab_pin.sym} 220 690 0 1 {name=l115 lab=drain_tap_q}
C {lab_pin.sym} 220 750 0 1 {name=l116 lab=tail_q}
C {lab_pin.sym} 220 720 0 1 {name=l117 lab=vss}
T {input pair, 4 mV sigma per device} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MNIRQ w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l118 lab=vref}
C {lab_pin.sym} 420 690 0 1 {name=l119 lab=drain_ref_q}
C {lab_pin.sym} 420 750 0 1 {name=l120 lab=tail_q}
C {lab_pin.sym} 420 720 0 1 {name=l121 lab=vss}
T {input pair, 4 mV sigma per device} 440 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MNTQ w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l122 lab=clk_sa}
C {lab_pin.sym} 320 820 0 1 {name=l123 lab=tail_q}
C {lab_pin.sym} 320 880 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 320 850 0 1 {name=l125 lab=vss}
T {holds tail near 0 V for the vref branch} 340 830 0 0 0.2 0.2 {}
C {capa.sym} 800 420 0 0 {name=CWTQ m=1 value=1f}
C {lab_pin.sym} 800 390 0 0 {name=l126 lab=out_tap_q}
C {lab_pin.sym} 800 450 0 0 {name=l127 lab=vss}
T {wire load} 820 410 0 0 0.2 0.2 {}
C {capa.sym} 900 420 0 0 {name=CWRQ m=1 value=1f}
C {lab_pin.sym} 900 390 0 0 {name=l128 lab=out_ref_q}
C {lab_pin.sym} 900 450 0 0 {name=l129 lab=vss}
T {wire load} 920 410 0 0 0.2 0.2 {}
T {LATCH AND RETIME Q} 1090 320 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1030 440 0 0 {name=XBTQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 990 440 0 0 {name=l130 lab=out_tap_q}
C {lab_pin.sym} 1070 440 0 1 {name=l131 lab=set_q}
T {same load whatever the latch state} 990 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1030 600 0 0 {name=XBRQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 990 600 0 0 {name=l132 lab=out_ref_q}
C {lab_pin.sym} 1070 600 0 1 {name=l133 lab=reset_q}
T {same load whatever the latch state} 990 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1210 440 0 0 {name=XLSQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1150 420 0 0 {name=l134 lab=set_q}
C {lab_pin.sym} 1150 460 0 0 {name=l135 lab=hold_q}
C {lab_pin.sym} 1270 440 0 1 {name=l136 lab=hold_q_b}
T {cleared when tap wins} 1170 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1210 600 0 0 {name=XLRQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1150 580 0 0 {name=l137 lab=reset_q}
C {lab_pin.sym} 1150 620 0 0 {name=l138 lab=hold_q_b}
C {lab_pin.sym} 1270 600 0 1 {name=l139 lab=hold_q}
T {cleared when vref wins} 1170 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1510 500 0 0 {name=XFFQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1420 480 0 0 {name=l140 lab=strobe_b}
C {lab_pin.sym} 1420 500 0 0 {name=l141 lab=hold_q}
C {lab_pin.sym} 1420 520 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1600 480 0 1 {name=l143 lab=bb_q}
C {lab_pin.sym} 1600 500 0 1 {name=l144 lab=bb_q_b}
T {retimed on falling strobe} 1470 540 0 0 0.2 0.2 {}

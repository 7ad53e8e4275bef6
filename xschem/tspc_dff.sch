v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff.sch   TSPC flip-flop for retiming} -400 -460 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=clk}
C {opin.sym} -400 -120 0 0 {name=p3 lab=q}
C {opin.sym} -400 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
T {input stage} -40 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -210 0 1 {name=l2 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {stacked pull-up, light clock load} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -90 0 1 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -150 0 1 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {stacked pull-up, light clock load} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l9 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 10 0 1 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l12 sig_type=std_logic lab=vss}
T {only drives one gate} 60 30 0 0 0.2 0.2 {}
T {precharge stage} 360 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M4 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -210 0 1 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 -270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge within half a 1.6 GHz cycle} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M5 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -40 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 -70 0 1 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 -10 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {stacked discharge of b} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=M6 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 80 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 50 0 1 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {stacked discharge of b} 460 70 0 0 0.2 0.2 {}
T {output stage} 760 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M7 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 -210 0 1 {name=l26 sig_type=std_logic lab=q3}
C {lab_pin.sym} 820 -270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -240 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {sets the slow edge of q3} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=M8 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -40 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 -70 0 1 {name=l30 sig_type=std_logic lab=q3}
C {lab_pin.sym} 820 -10 0 1 {name=l31 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {fast q3 fall, the ripple path} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M9 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 50 0 1 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 110 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 80 0 1 {name=l36 sig_type=std_logic lab=vss}
T {fast q3 fall, the ripple path} 860 70 0 0 0.2 0.2 {}
C {capa.sym} 1200 -240 0 0 {name=CW1 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -270 0 0 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 1200 -210 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire load} 1220 -250 0 0 0.2 0.2 {}
C {capa.sym} 1200 -100 0 0 {name=CW2 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -130 0 0 {name=l39 sig_type=std_logic lab=b}
C {lab_pin.sym} 1200 -70 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire load} 1220 -110 0 0 0.2 0.2 {}
C {capa.sym} 1200 40 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 10 0 0 {name=l41 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1200 70 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 1220 30 0 0 0.2 0.2 {}
T {output buffers} 1460 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -240 0 0 {name=M10 w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -240 0 0 {name=l43 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1520 -210 0 1 {name=l44 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -270 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -240 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {delay_trim input and wire} 1560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -120 0 0 {name=M11 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -120 0 0 {name=l47 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1520 -150 0 1 {name=l48 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -90 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -120 0 1 {name=l50 sig_type=std_logic lab=vss}
T {delay_trim input and wire} 1560 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M12 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l51 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 30 0 1 {name=l52 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {second phase, light load} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=M13 w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l55 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 90 0 1 {name=l56 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 150 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 120 0 1 {name=l58 sig_type=std_logic lab=vss}
T {second phase, light load} 1560 110 0 0 0.2 0.2 {}
C {capa.sym} 1900 -200 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -230 0 0 {name=l59 sig_type=std_logic lab=q}
C {lab_pin.sym} 1900 -170 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire load} 1920 -210 0 0 0.2 0.2 {}
C {capa.sym} 1900 -40 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -70 0 0 {name=l61 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1900 -10 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire load} 1920 -50 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad_driver   output clock drivers} -400 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=gated_ip}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=gated_in}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=gated_qp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=gated_qn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=out_i_p}
C {opin.sym} -400 -400 0 0 {name=p6 lab=out_i_n}
C {opin.sym} -400 -360 0 0 {name=p7 lab=out_q_p}
C {opin.sym} -400 -320 0 0 {name=p8 lab=out_q_n}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP1_ip w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=gated_ip}
C {lab_pin.sym} 20 -10 0 1 {name=l2 lab=drv_ip}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=vdd}
T {fanout about 3} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN1_ip w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=gated_ip}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=drv_ip}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=MP2_ip w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -40 0 0 {name=l9 lab=drv_ip}
C {lab_pin.sym} 320 -10 0 1 {name=l10 lab=out_i_p}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -40 0 1 {name=l12 lab=vdd}
T {drives buffer and 50 fF wire} 350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MN2_ip w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l13 lab=drv_ip}
C {lab_pin.sym} 320 20 0 1 {name=l14 lab=out_i_p}
C {lab_pin.sym} 320 80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 50 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=MP1_in w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -40 0 0 {name=l17 lab=gated_in}
C {lab_pin.sym} 720 -10 0 1 {name=l18 lab=drv_in}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 -40 0 1 {name=l20 lab=vdd}
T {fanout about 3} 750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MN1_in w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l21 lab=gated_in}
C {lab_pin.sym} 720 20 0 1 {name=l22 lab=drv_in}
C {lab_pin.sym} 720 80 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -40 0 0 {name=MP2_in w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -40 0 0 {name=l25 lab=drv_in}
C {lab_pin.sym} 1020 -10 0 1 {name=l26 lab=out_i_n}
C {lab_pin.sym} 1020 -70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 -40 0 1 {name=l28 lab=vdd}
T {drives buffer and 50 fF wire} 1050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MN2_in w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 50 0 0 {name=l29 lab=drv_in}
C {lab_pin.sym} 1020 20 0 1 {name=l30 lab=out_i_n}
C {lab_pin.sym} 1020 80 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -40 0 0 {name=MP1_qp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -40 0 0 {name=l33 lab=gated_qp}
C {lab_pin.sym} 1420 -10 0 1 {name=l34 lab=drv_qp}
C {lab_pin.sym} 1420 -70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 -40 0 1 {name=l36 lab=vdd}
T {fanout about 3} 1450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 50 0 0 {name=MN1_qp w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 50 0 0 {name=l37 lab=gated_qp}
C {lab_pin.sym} 1420 20 0 1 {name=l38 lab=drv_qp}
C {lab_pin.sym} 1420 80 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 50 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -40 0 0 {name=MP2_qp w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -40 0 0 {name=l41 lab=drv_qp}
C {lab_pin.sym} 1720 -10 0 1 {name=l42 lab=out_q_p}
C {lab_pin.sym} 1720 -70 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1720 -40 0 1 {name=l44 lab=vdd}
T {drives buffer and 50 fF wire} 1750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 50 0 0 {name=MN2_qp w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 50 0 0 {name=l45 lab=drv_qp}
C {lab_pin.sym} 1720 20 0 1 {name=l46 lab=out_q_p}
C {lab_pin.sym} 1720 80 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 50 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -40 0 0 {name=MP1_qn w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -40 0 0 {name=l49 lab=gated_qn}
C {lab_pin.sym} 2120 -10 0 1 {name=l50 lab=drv_qn}
C {lab_pin.sym} 2120 -70 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2120 -40 0 1 {name=l52 lab=vdd}
T {fanout about 3} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 50 0 0 {name=MN1_qn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 50 0 0 {name=l53 lab=gated_qn}
C {lab_pin.sym} 2120 20 0 1 {name=l54 lab=drv_qn}
C {lab_pin.sym} 2120 80 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2120 50 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -40 0 0 {name=MP2_qn w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -40 0 0 {name=l57 lab=drv_qn}
C {lab_pin.sym} 2420 -10 0 1 {name=l58 lab=out_q_n}
C {lab_pin.sym} 2420 -70 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 -40 0 1 {name=l60 lab=vdd}
T {drives buffer and 50 fF wire} 2450 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 50 0 0 {name=MN2_qn w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 50 0 0 {name=l61 lab=drv_qn}
C {lab_pin.sym} 2420 20 0 1 {name=l62 lab=out_q_n}
C {lab_pin.sym} 2420 80 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 50 0 1 {name=l64 lab=vss}

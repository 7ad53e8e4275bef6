v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1100 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -1100 -560 0 0 {name=p2 lab=in_n}
C {opin.sym} -1100 -520 0 0 {name=p3 lab=rx_p}
C {opin.sym} -1100 -480 0 0 {name=p4 lab=rx_n}
C {opin.sym} -1100 -440 0 0 {name=p5 lab=ref_cmos}
C {ipin.sym} -1100 -400 0 0 {name=p6 lab=ibias_rx}
C {iopin.sym} -1100 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1100 -320 0 0 {name=p8 lab=vss}
T {Input termination and coupling} -900 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -900 -500 0 0 {name=RT w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -530 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} -900 -470 0 0 {name=l2 lab=in_n}
T {100 ohm line termination} -860 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 -300 0 0 {name=CCP model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 -330 0 0 {name=l3 lab=in_p}
C {lab_pin.sym} -900 -270 0 0 {name=l4 lab=gate_p}
T {2.9 pF, keeps 0.92 of the pin swing against the pair gates} -860 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -900 -100 0 0 {name=CCN model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -900 -130 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} -900 -70 0 0 {name=l6 lab=gate_n}
T {as CCP} -860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 100 0 0 {name=RBP w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 70 0 0 {name=l7 lab=gate_p}
C {lab_pin.sym} -900 130 0 0 {name=l8 lab=vcm}
T {30 k, with CCP a 2 MHz coupling corner} -860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 300 0 0 {name=RBN w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 270 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} -900 330 0 0 {name=l10 lab=vcm}
T {as RBP} -860 290 0 0 0.2 0.2 {}
C {capa.sym} -600 -300 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 -330 0 0 {name=l11 lab=gate_p}
C {lab_pin.sym} -600 -270 0 0 {name=l12 lab=vss}
T {wire load} -570 -310 0 0 0.2 0.2 {}
C {capa.sym} -600 -100 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 -130 0 0 {name=l13 lab=gate_n}
C {lab_pin.sym} -600 -70 0 0 {name=l14 lab=vss}
T {wire load} -570 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 500 0 0 {name=RD1 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 470 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -900 530 0 0 {name=l16 lab=vcm}
T {divider sets the gate common mode near 0.6 vdd} -860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 700 0 0 {name=RD2 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 670 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} -900 730 0 0 {name=l18 lab=vss}
T {10 uA} -860 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 600 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 570 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} -600 630 0 0 {name=l20 lab=vss}
T {0.6 pF, quiet common mode} -560 590 0 0 0.2 0.2 {}
T {Bias mirror} -300 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 500 0 0 {name=MB w=8e-6 l=0.4e-6 ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 500 0 0 {name=l21 lab=ibias_rx}
C {lab_pin.sym} -280 470 0 0 {name=l22 lab=ibias_rx}
C {lab_pin.sym} -280 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -280 500 0 1 {name=l24 lab=vss}
T {diode for the 50 uA from bias_dac} -240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 650 0 0 {name=MT w=192e-6 l=0.4e-6 ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 650 0 0 {name=l25 lab=ibias_rx}
C {lab_pin.sym} -280 620 0 0 {name=l26 lab=tail_main}
C {lab_pin.sym} -280 680 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -280 650 0 1 {name=l28 lab=vss}
T {24 x MB, wide so it stays saturated on 0.2 V at ss} -240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=MTR w=48e-6 l=0.4e-6 ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 800 0 0 {name=l29 lab=ibias_rx}
C {lab_pin.sym} -280 770 0 0 {name=l30 lab=tail_ref}
C {lab_pin.sym} -280 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -280 800 0 1 {name=l32 lab=vss}
T {6 x MB, preamplifier tail} -240 790 0 0 0.2 0.2 {}
T {Amplifier to the injector} -300 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=RLP w=1e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -300 -570 0 0 {name=l34 lab=rx_p}
T {0.85 k load, gain 3 at 1.2 GHz when hot with low-side resistors} -260 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=RLN w=1e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -630 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 100 -570 0 0 {name=l36 lab=rx_n}
T {as RLP} 140 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=MIP w=120e-6 l=0.13e-6 ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l37 lab=gate_p}
C {lab_pin.sym} -280 -330 0 0 {name=l38 lab=rx_n}
C {lab_pin.sym} -280 -270 0 0 {name=l39 lab=tail_main}
C {lab_pin.sym} -280 -300 0 1 {name=l40 lab=vss}
T {near weak inversion, highest gm per current at 125 C} -240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MIN w=120e-6 l=0.13e-6 ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -300 0 0 {name=l41 lab=gate_n}
C {lab_pin.sym} 120 -330 0 0 {name=l42 lab=rx_p}
C {lab_pin.sym} 120 -270 0 0 {name=l43 lab=tail_main}
C {lab_pin.sym} 120 -300 0 1 {name=l44 lab=vss}
T {as MIP} 160 -310 0 0 0.2 0.2 {}
C {capa.sym} 300 -600 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -630 0 0 {name=l45 lab=rx_p}
C {lab_pin.sym} 300 -570 0 0 {name=l46 lab=vss}
T {wire load} 330 -610 0 0 0.2 0.2 {}
C {capa.sym} 400 -600 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -630 0 0 {name=l47 lab=rx_n}
C {lab_pin.sym} 400 -570 0 0 {name=l48 lab=vss}
T {wire load} 430 -610 0 0 0.2 0.2 {}
T {Reference preamplifier} 700 -760 0 0 0.3 0.3 {}
T {Driven from the pair gates, so the injector switches never load the ref_cmos path} 700 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=RRP w=0.5e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 700 -570 0 0 {name=l50 lab=pre_p}
T {3.5 k, gain 2.6 at 1.2 GHz at ss} 740 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -600 0 0 {name=RRN w=0.5e-6 l=6.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1000 -570 0 0 {name=l52 lab=pre_n}
T {as RRP} 1040 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MRP w=10e-6 l=0.13e-6 ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l53 lab=gate_p}
C {lab_pin.sym} 720 -330 0 0 {name=l54 lab=pre_n}
C {lab_pin.sym} 720 -270 0 0 {name=l55 lab=tail_ref}
C {lab_pin.sym} 720 -300 0 1 {name=l56 lab=vss}
T {small, light load on the gates} 760 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MRN w=10e-6 l=0.13e-6 ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l57 lab=gate_n}
C {lab_pin.sym} 1020 -330 0 0 {name=l58 lab=pre_p}
C {lab_pin.sym} 1020 -270 0 0 {name=l59 lab=tail_ref}
C {lab_pin.sym} 1020 -300 0 1 {name=l60 lab=vss}
T {as MRP} 1060 -310 0 0 0.2 0.2 {}
T {Self-biased slicers} 1400 -760 0 0 0.3 0.3 {}
T {The replica MPA/MNA sets the bias of both slicers. The slicers have a wider NMOS, so their trip} 1400 -720 0 0 0.2 0.2 {}
T {point sits 24 mV under the bias and a silent input leaves set_b and reset_b high.} 1400 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -550 0 0 {name=MPA w=3e-6 l=0.26e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -550 0 0 {name=l61 lab=trip}
C {lab_pin.sym} 1420 -520 0 0 {name=l62 lab=trip}
C {lab_pin.sym} 1420 -580 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 -550 0 1 {name=l64 lab=vdd}
T {replica, gate tied to drain} 1460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=MNA w=1.5e-6 l=0.26e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l65 lab=trip}
C {lab_pin.sym} 1420 -430 0 0 {name=l66 lab=trip}
C {lab_pin.sym} 1420 -370 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 -400 0 1 {name=l68 lab=vss}
T {0.26 um, so the offset spreads by about 5 mV} 1460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -470 0 0 {name=CA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -500 0 0 {name=l69 lab=trip}
C {lab_pin.sym} 1700 -440 0 0 {name=l70 lab=vss}
T {0.15 pF, holds the bias} 1740 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CRP model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l71 lab=pre_p}
C {lab_pin.sym} 1400 -170 0 0 {name=l72 lab=sense_p}
T {0.22 pF} 1440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CRN model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l73 lab=pre_n}
C {lab_pin.sym} 1400 230 0 0 {name=l74 lab=sense_n}
T {as CRP} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=RSP w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l75 lab=trip}
C {lab_pin.sym} 1700 -170 0 0 {name=l76 lab=sense_p}
T {41 k, 18 MHz corner with CRP} 1740 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=RSN w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l77 lab=trip}
C {lab_pin.sym} 1700 230 0 0 {name=l78 lab=sense_n}
T {as RSP} 1740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -250 0 0 {name=MPBP w=3e-6 l=0.26e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 0 {name=l79 lab=sense_p}
C {lab_pin.sym} 2020 -220 0 0 {name=l80 lab=slice_p}
C {lab_pin.sym} 2020 -280 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2020 -250 0 1 {name=l82 lab=vdd}
T {as MPA} 2060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=MNBP w=2.1e-6 l=0.26e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l83 lab=sense_p}
C {lab_pin.sym} 2020 -180 0 0 {name=l84 lab=slice_p}
C {lab_pin.sym} 2020 -120 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2020 -150 0 1 {name=l86 lab=vss}
T {1.4 x MNA, the built-in offset} 2060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MPBN w=3e-6 l=0.26e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l87 lab=sense_n}
C {lab_pin.sym} 2020 180 0 0 {name=l88 lab=slice_n}
C {lab_pin.sym} 2020 120 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2020 150 0 1 {name=l90 lab=vdd}
T {as MPA} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MNBN w=2.1e-6 l=0.26e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 250 0 0 {name=l91 lab=sense_n}
C {lab_pin.sym} 2020 220 0 0 {name=l92 lab=slice_n}
C {lab_pin.sym} 2020 280 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2020 250 0 1 {name=l94 lab=vss}
T {as MNBP} 2060 240 0 0 0.2 0.2 {}
T {Restoring inverters} 2500 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -250 0 0 {name=MPRP1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -250 0 0 {name=l95 lab=slice_p}
C {lab_pin.sym} 2520 -220 0 0 {name=l96 lab=restore_pb}
C {lab_pin.sym} 2520 -280 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2520 -250 0 1 {name=l98 lab=vdd}
T {low trip point catches short slicer pulses} 2560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -150 0 0 {name=MNRP1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -150 0 0 {name=l99 lab=slice_p}
C {lab_pin.sym} 2520 -180 0 0 {name=l100 lab=restore_pb}
C {lab_pin.sym} 2520 -120 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2520 -150 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -250 0 0 {name=MPRP2 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2830 -250 0 0 {name=l103 lab=restore_pb}
C {lab_pin.sym} 2870 -220 0 0 {name=l104 lab=restore_p}
C {lab_pin.sym} 2870 -280 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2870 -250 0 1 {name=l106 lab=vdd}
T {minimum} 2910 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -150 0 0 {name=MNRP2 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 -150 0 0 {name=l107 lab=restore_pb}
C {lab_pin.sym} 2870 -180 0 0 {name=l108 lab=restore_p}
C {lab_pin.sym} 2870 -120 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2870 -150 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -250 0 0 {name=MPRP3 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -250 0 0 {name=l111 lab=restore_p}
C {lab_pin.sym} 3220 -220 0 0 {name=l112 lab=reset_b}
C {lab_pin.sym} 3220 -280 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3220 -250 0 1 {name=l114 lab=vdd}
T {drives the latch} 3260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -150 0 0 {name=MNRP3 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -150 0 0 {name=l115 lab=restore_p}
C {lab_pin.sym} 3220 -180 0 0 {name=l116 lab=reset_b}
C {lab_pin.sym} 3220 -120 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 3220 -150 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 150 0 0 {name=MPRN1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 150 0 0 {name=l119 lab=slice_n}
C {lab_pin.sym} 2520 180 0 0 {name=l120 lab=restore_nb}
C {lab_pin.sym} 2520 120 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2520 150 0 1 {name=l122 lab=vdd}
T {as above} 2560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 250 0 0 {name=MNRN1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 250 0 0 {name=l123 lab=slice_n}
C {lab_pin.sym} 2520 220 0 0 {name=l124 lab=restore_nb}
C {lab_pin.sym} 2520 280 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2520 250 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 150 0 0 {name=MPRN2 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2830 150 0 0 {name=l127 lab=restore_nb}
C {lab_pin.sym} 2870 180 0 0 {name=l128 lab=restore_n}
C {lab_pin.sym} 2870 120 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2870 150 0 1 {name=l130 lab=vdd}
T {as above} 2910 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 250 0 0 {name=MNRN2 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2830 250 0 0 {name=l131 lab=restore_nb}
C {lab_pin.sym} 2870 220 0 0 {name=l132 lab=restore_n}
C {lab_pin.sym} 2870 280 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2870 250 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 150 0 0 {name=MPRN3 w=2e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 150 0 0 {name=l135 lab=restore_n}
C {lab_pin.sym} 3220 180 0 0 {name=l136 lab=set_b}
C {lab_pin.sym} 3220 120 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 3220 150 0 1 {name=l138 lab=vdd}
T {as above} 3260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 250 0 0 {name=MNRN3 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 250 0 0 {name=l139 lab=restore_n}
C {lab_pin.sym} 3220 220 0 0 {name=l140 lab=set_b}
C {lab_pin.sym} 3220 280 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 3220 250 0 1 {name=l142 lab=vss}
T {Set-reset latch} 3600 -760 0 0 0.3 0.3 {}
T {Each half sets one edge, so the slicer offset moves both edges alike and the duty stays near 50 %.} 3600 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -550 0 0 {name=MPL1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -550 0 0 {name=l143 lab=set_b}
C {lab_pin.sym} 3620 -520 0 0 {name=l144 lab=latch_q}
C {lab_pin.sym} 3620 -580 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3620 -550 0 1 {name=l146 lab=vdd}
T {NAND of set_b and latch_qb} 3660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -550 0 0 {name=MPL2 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -550 0 0 {name=l147 lab=latch_qb}
C {lab_pin.sym} 3920 -520 0 0 {name=l148 lab=latch_q}
C {lab_pin.sym} 3920 -580 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3920 -550 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -400 0 0 {name=MNL1 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -400 0 0 {name=l151 lab=set_b}
C {lab_pin.sym} 3620 -430 0 0 {name=l152 lab=latch_q}
C {lab_pin.sym} 3620 -370 0 0 {name=l153 lab=stack_q}
C {lab_pin.sym} 3620 -400 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MNL2 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 -300 0 0 {name=l155 lab=latch_qb}
C {lab_pin.sym} 3620 -330 0 0 {name=l156 lab=stack_q}
C {lab_pin.sym} 3620 -270 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 3620 -300 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPL3 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l159 lab=reset_b}
C {lab_pin.sym} 3620 30 0 0 {name=l160 lab=latch_qb}
C {lab_pin.sym} 3620 -30 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 3620 0 0 1 {name=l162 lab=vdd}
T {NAND of reset_b and latch_q} 3660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MPL4 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l163 lab=latch_q}
C {lab_pin.sym} 3920 30 0 0 {name=l164 lab=latch_qb}
C {lab_pin.sym} 3920 -30 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 3920 0 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=MNL3 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 150 0 0 {name=l167 lab=reset_b}
C {lab_pin.sym} 3620 120 0 0 {name=l168 lab=latch_qb}
C {lab_pin.sym} 3620 180 0 0 {name=l169 lab=stack_qb}
C {lab_pin.sym} 3620 150 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 250 0 0 {name=MNL4 w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 250 0 0 {name=l171 lab=latch_q}
C {lab_pin.sym} 3620 220 0 0 {name=l172 lab=stack_qb}
C {lab_pin.sym} 3620 280 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3620 250 0 1 {name=l174 lab=vss}
T {Output buffer} 4300 -760 0 0 0.3 0.3 {}
T {Skewed for a fast rise of ref_b and a fast fall of ref_cmos, which make up the extra gate delay} 4300 -720 0 0 0.2 0.2 {}
T {of the latch on the falling edge of latch_q.} 4300 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -550 0 0 {name=MPD1 w=1.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 -550 0 0 {name=l175 lab=latch_q}
C {lab_pin.sym} 4320 -520 0 0 {name=l176 lab=ref_b}
C {lab_pin.sym} 4320 -580 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 4320 -550 0 1 {name=l178 lab=vdd}
T {strong pull-up} 4360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -450 0 0 {name=MND1 w=0.4e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 -450 0 0 {name=l179 lab=latch_q}
C {lab_pin.sym} 4320 -480 0 0 {name=l180 lab=ref_b}
C {lab_pin.sym} 4320 -420 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 4320 -450 0 1 {name=l182 lab=vss}
T {weak pull-down} 4360 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MPD2 w=1.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 0 0 0 {name=l183 lab=latch_qb}
C {lab_pin.sym} 4320 30 0 0 {name=l184 lab=dummy_b}
C {lab_pin.sym} 4320 -30 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 4320 0 0 1 {name=l186 lab=vdd}
T {dummy, equal load on latch_qb} 4360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 100 0 0 {name=MND2 w=0.4e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 100 0 0 {name=l187 lab=latch_qb}
C {lab_pin.sym} 4320 70 0 0 {name=l188 lab=dummy_b}
C {lab_pin.sym} 4320 130 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 4320 100 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -550 0 0 {name=MPD3 w=2e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4680 -550 0 0 {name=l191 lab=ref_b}
C {lab_pin.sym} 4720 -520 0 0 {name=l192 lab=ref_cmos}
C {lab_pin.sym} 4720 -580 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 4720 -550 0 1 {name=l194 lab=vdd}
T {drives the div16 clock input} 4760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -450 0 0 {name=MND3 w=1.5e-6 l=0.13e-6 ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4680 -450 0 0 {name=l195 lab=ref_b}
C {lab_pin.sym} 4720 -480 0 0 {name=l196 lab=ref_cmos}
C {lab_pin.sym} 4720 -420 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 4720 -450 0 1 {name=l198 lab=vss}
C {capa.sym} 5000 -500 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5000 -530 0 0 {name=l199 lab=ref_cmos}
C {lab_pin.sym} 5000 -470 0 0 {name=l200 lab=vss}
T {wire load} 5030 -510 0 0 0.2 0.2 {}

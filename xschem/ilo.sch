v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -2520 -600 0 0 {name=p1 lab=rx_p}
C {ipin.sym} -2520 -560 0 0 {name=p2 lab=rx_n}
C {ipin.sym} -2520 -520 0 0 {name=p3 lab=inj_en}
C {ipin.sym} -2520 -480 0 0 {name=p4 lab=v_band}
C {ipin.sym} -2520 -440 0 0 {name=p5 lab=v_fine}
C {ipin.sym} -2520 -400 0 0 {name=p6 lab=ibias_inj}
C {ipin.sym} -2520 -380 0 0 {name=p13 lab=prop}
C {opin.sym} -2520 -360 0 0 {name=p7 lab=osc_ip}
C {opin.sym} -2520 -320 0 0 {name=p8 lab=osc_in}
C {opin.sym} -2520 -280 0 0 {name=p9 lab=osc_qp}
C {opin.sym} -2520 -240 0 0 {name=p10 lab=osc_qn}
C {iopin.sym} -2520 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -2520 -160 0 0 {name=p12 lab=vss}
T {ilo.sch   Quadrature relaxation oscillator and injector} -2520 -800 0 0 0.2 0.2 {}
T {Two-integrator quadrature relaxation oscillator with second-harmonic injection into the stage tails.} -2520 -760 0 0 0.2 0.2 {}
T {Each stage: diode PMOS loads with a PMOS latch, crossed pull-ups, NMOS relaxation pair with CT between its sources,} -2520 -740 0 0 0.2 0.2 {}
T {steering pair driven by the other stage, band and fine tails that mirror bias_dac's branches. Q steers I directly and I steers Q crossed,} -2520 -720 0 0 0.2 0.2 {}
T {so Q lags I by a quarter period. The diode loads carry the on-side current and hold the low level near vdd - Vsg,} -2520 -700 0 0 0.2 0.2 {}
T {so the swing stays nearly fixed and the frequency follows the tail current. No capacitor on tail_i or tail_q, where it would shunt the injected current.} -2520 -680 0 0 0.2 0.2 {}
T {prop switches a small current, a tenth of a fine-tail unit, into each tail by the source of its device, so the capacitance on the tail never changes with prop.} -2520 -660 0 0 0.2 0.2 {}
T {I stage} -1800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -480 0 0 {name=MLOAD_IP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -480 0 0 {name=l1 lab=osc_ip}
C {lab_pin.sym} -1780 -450 0 0 {name=l2 lab=osc_ip}
C {lab_pin.sym} -1780 -510 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -1780 -480 0 1 {name=l4 lab=vdd}
T {diode load, 32 um, swing about 0.6 V at ss, which lifts the top of the range} -1740 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -480 0 0 {name=MLOAD_IN w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1100 -480 0 0 {name=l5 lab=osc_in}
C {lab_pin.sym} -1060 -450 0 0 {name=l6 lab=osc_in}
C {lab_pin.sym} -1060 -510 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -1060 -480 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -360 0 0 {name=MLATCH_IP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -360 0 0 {name=l9 lab=osc_in}
C {lab_pin.sym} -1780 -330 0 0 {name=l10 lab=osc_ip}
C {lab_pin.sym} -1780 -390 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -1780 -360 0 1 {name=l12 lab=vdd}
T {latch, pulls the off side to vdd} -1740 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -360 0 0 {name=MLATCH_IN w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1100 -360 0 0 {name=l13 lab=osc_ip}
C {lab_pin.sym} -1060 -330 0 0 {name=l14 lab=osc_in}
C {lab_pin.sym} -1060 -390 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -1060 -360 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -240 0 0 {name=MPULL_IP w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -240 0 0 {name=l17 lab=si_n}
C {lab_pin.sym} -1780 -210 0 0 {name=l18 lab=osc_ip}
C {lab_pin.sym} -1780 -270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -1780 -240 0 1 {name=l20 lab=vdd}
T {pull-up gated by the far capacitor plate, 6u by 0.26u: it speeds the switching, so the delay share of the period stays small at the top; twice the minimum length, because its length mismatch set most of the I/Q error at 0.13u} -1740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 -240 0 0 {name=MPULL_IN w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1100 -240 0 0 {name=l21 lab=si_p}
C {lab_pin.sym} -1060 -210 0 0 {name=l22 lab=osc_in}
C {lab_pin.sym} -1060 -270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -1060 -240 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -100 0 0 {name=MRLX_IP w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1820 -100 0 0 {name=l25 lab=osc_in}
C {lab_pin.sym} -1780 -130 0 0 {name=l26 lab=osc_ip}
C {lab_pin.sym} -1780 -70 0 0 {name=l27 lab=si_p}
C {lab_pin.sym} -1780 -100 0 1 {name=l28 lab=vss}
T {relaxation pair, cross-coupled, 12 um for the top band at ss} -1740 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -100 0 0 {name=MRLX_IN w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 -100 0 0 {name=l29 lab=osc_ip}
C {lab_pin.sym} -1060 -130 0 0 {name=l30 lab=osc_in}
C {lab_pin.sym} -1060 -70 0 0 {name=l31 lab=si_n}
C {lab_pin.sym} -1060 -100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1400 20 0 0 {name=CT_I model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -10 0 0 {name=l33 lab=si_p}
C {lab_pin.sym} -1400 50 0 0 {name=l34 lab=si_n}
T {timing capacitor, 45 fF, so the top band reaches 0.6 GHz at ss and -40 C with the tail well out of triode} -1360 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 160 0 0 {name=MSTEER_IP w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1820 160 0 0 {name=l35 lab=osc_qp}
C {lab_pin.sym} -1780 130 0 0 {name=l36 lab=si_p}
C {lab_pin.sym} -1780 190 0 0 {name=l37 lab=tail_i}
C {lab_pin.sym} -1780 160 0 1 {name=l38 lab=vss}
T {steering pair, 20 um so its source takes most of the injected current and the tail node sits higher} -1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 160 0 0 {name=MSTEER_IN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 160 0 0 {name=l39 lab=osc_qn}
C {lab_pin.sym} -1060 130 0 0 {name=l40 lab=si_n}
C {lab_pin.sym} -1060 190 0 0 {name=l41 lab=tail_i}
C {lab_pin.sym} -1060 160 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 320 0 0 {name=MBAND_I w=48u l=0.26u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1820 320 0 0 {name=l43 lab=v_band}
C {lab_pin.sym} -1780 290 0 0 {name=l44 lab=tail_i}
C {lab_pin.sym} -1780 350 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -1780 320 0 1 {name=l46 lab=vss}
T {band tail, twice the minimum length against flicker noise, a mirror of bias_dac's band branch (8.6 times), wide so it stays in saturation at ss in the top band} -1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 320 0 0 {name=MFINE_I w=36u l=0.26u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 320 0 0 {name=l47 lab=v_fine}
C {lab_pin.sym} -1060 290 0 0 {name=l48 lab=tail_i}
C {lab_pin.sym} -1060 350 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -1060 320 0 1 {name=l50 lab=vss}
T {fine tail, a mirror of bias_dac's fine branch (2 times), so the fine DAC span moves f by about 11 %} -1020 300 0 0 0.2 0.2 {}
C {capa.sym} -2050 -40 0 0 {name=CW_IP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -2050 -70 0 0 {name=l51 lab=osc_ip}
C {lab_pin.sym} -2050 -10 0 0 {name=l52 lab=vss}
T {wire load} -2020 -50 0 0 0.2 0.2 {}
C {capa.sym} -1260 -40 0 0 {name=CW_IN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1260 -70 0 0 {name=l53 lab=osc_in}
C {lab_pin.sym} -1260 -10 0 0 {name=l54 lab=vss}
T {wire load} -1230 -50 0 0 0.2 0.2 {}
C {capa.sym} -1330 260 0 0 {name=CW_ITAIL m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1330 230 0 0 {name=l55 lab=tail_i}
C {lab_pin.sym} -1330 290 0 0 {name=l56 lab=vss}
T {wire load} -1300 250 0 0 0.2 0.2 {}
T {Q stage} -180 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -480 0 0 {name=MLOAD_QP w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -480 0 0 {name=l57 lab=osc_qp}
C {lab_pin.sym} -160 -450 0 0 {name=l58 lab=osc_qp}
C {lab_pin.sym} -160 -510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -160 -480 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -480 0 0 {name=MLOAD_QN w=32u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l61 lab=osc_qn}
C {lab_pin.sym} 560 -450 0 0 {name=l62 lab=osc_qn}
C {lab_pin.sym} 560 -510 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 560 -480 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -360 0 0 {name=MLATCH_QP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -360 0 0 {name=l65 lab=osc_qn}
C {lab_pin.sym} -160 -330 0 0 {name=l66 lab=osc_qp}
C {lab_pin.sym} -160 -390 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -160 -360 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -360 0 0 {name=MLATCH_QN w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -360 0 0 {name=l69 lab=osc_qp}
C {lab_pin.sym} 560 -330 0 0 {name=l70 lab=osc_qn}
C {lab_pin.sym} 560 -390 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 560 -360 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -240 0 0 {name=MPULL_QP w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -240 0 0 {name=l73 lab=sq_n}
C {lab_pin.sym} -160 -210 0 0 {name=l74 lab=osc_qp}
C {lab_pin.sym} -160 -270 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} -160 -240 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -240 0 0 {name=MPULL_QN w=6u l=0.26u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -240 0 0 {name=l77 lab=sq_p}
C {lab_pin.sym} 560 -210 0 0 {name=l78 lab=osc_qn}
C {lab_pin.sym} 560 -270 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 560 -240 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -100 0 0 {name=MRLX_QP w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -100 0 0 {name=l81 lab=osc_qn}
C {lab_pin.sym} -160 -130 0 0 {name=l82 lab=osc_qp}
C {lab_pin.sym} -160 -70 0 0 {name=l83 lab=sq_p}
C {lab_pin.sym} -160 -100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -100 0 0 {name=MRLX_QN w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -100 0 0 {name=l85 lab=osc_qp}
C {lab_pin.sym} 560 -130 0 0 {name=l86 lab=osc_qn}
C {lab_pin.sym} 560 -70 0 0 {name=l87 lab=sq_n}
C {lab_pin.sym} 560 -100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 220 20 0 0 {name=CT_Q model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l89 lab=sq_p}
C {lab_pin.sym} 220 50 0 0 {name=l90 lab=sq_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 160 0 0 {name=MSTEER_QP w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 160 0 0 {name=l91 lab=osc_in}
C {lab_pin.sym} -160 130 0 0 {name=l92 lab=sq_p}
C {lab_pin.sym} -160 190 0 0 {name=l93 lab=tail_q}
C {lab_pin.sym} -160 160 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 160 0 0 {name=MSTEER_QN w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 160 0 0 {name=l95 lab=osc_ip}
C {lab_pin.sym} 560 130 0 0 {name=l96 lab=sq_n}
C {lab_pin.sym} 560 190 0 0 {name=l97 lab=tail_q}
C {lab_pin.sym} 560 160 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 320 0 0 {name=MBAND_Q w=48u l=0.26u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 320 0 0 {name=l99 lab=v_band}
C {lab_pin.sym} -160 290 0 0 {name=l100 lab=tail_q}
C {lab_pin.sym} -160 350 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -160 320 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 320 0 0 {name=MFINE_Q w=36u l=0.26u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 0 {name=l103 lab=v_fine}
C {lab_pin.sym} 560 290 0 0 {name=l104 lab=tail_q}
C {lab_pin.sym} 560 350 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 560 320 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 480 0 0 {name=MPROP_I w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 480 0 0 {name=l300 lab=prop_nref}
C {lab_pin.sym} -1060 450 0 0 {name=l301 lab=tail_i}
C {lab_pin.sym} -1060 510 0 0 {name=l302 lab=prop_si}
C {lab_pin.sym} -1060 480 0 1 {name=l303 lab=vss}
T {proportional tail, 1/432 of the fine tail through MPREF and MPNREF, a step of 0.05 to 0.07 % (1.0 to 1.6 fine LSB at tt); a 0.3/0.26 tail on v_fine alone gave 0.11 %, and a 0.3 um copy of the 3 um fine-tail fingers stepped 0.42 of a fine LSB at tt but 0.61 at ff} -1020 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 640 0 0 {name=MPSW_I w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1100 640 0 0 {name=l304 lab=prop}
C {lab_pin.sym} -1060 610 0 0 {name=l305 lab=prop_si}
C {lab_pin.sym} -1060 670 0 0 {name=l306 lab=vss}
C {lab_pin.sym} -1060 640 0 1 {name=l307 lab=vss}
T {prop switches the proportional tail's source, so the tail node always sees the same drain; drain-steering with a vdd dump took 11 ns to settle at tt, from the 0.7 fC its node dumped into the tail at each edge} -1020 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 480 0 0 {name=MPROP_Q w=0.3u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 480 0 0 {name=l320 lab=prop_nref}
C {lab_pin.sym} 560 450 0 0 {name=l321 lab=tail_q}
C {lab_pin.sym} 560 510 0 0 {name=l322 lab=prop_sq}
C {lab_pin.sym} 560 480 0 1 {name=l323 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 640 0 0 {name=MPSW_Q w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 640 0 0 {name=l324 lab=prop}
C {lab_pin.sym} 560 610 0 0 {name=l325 lab=prop_sq}
C {lab_pin.sym} 560 670 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 560 640 0 1 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=MPREF w=3u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 640 0 0 {name=l350 lab=v_fine}
C {lab_pin.sym} 2020 610 0 0 {name=l351 lab=prop_pref}
C {lab_pin.sym} 2020 670 0 0 {name=l352 lab=vss}
C {lab_pin.sym} 2020 640 0 1 {name=l353 lab=vss}
T {one finger of the fine tail, same width and length, so the copy tracks it over corners; MPNREF divides its current by 36} 2060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=MPREF_LOAD w=2u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 480 0 0 {name=l354 lab=prop_pref}
C {lab_pin.sym} 2020 510 0 0 {name=l355 lab=prop_pref}
C {lab_pin.sym} 2020 450 0 0 {name=l356 lab=vdd}
C {lab_pin.sym} 2020 480 0 1 {name=l357 lab=vdd}
T {1:1 with MPMIRROR} 2060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 480 0 0 {name=MPMIRROR w=2u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 480 0 0 {name=l358 lab=prop_pref}
C {lab_pin.sym} 2420 510 0 0 {name=l359 lab=prop_nref}
C {lab_pin.sym} 2420 450 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 2420 480 0 1 {name=l361 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 640 0 0 {name=MPNREF w=10.8u l=0.26u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 640 0 0 {name=l362 lab=prop_nref}
C {lab_pin.sym} 2420 610 0 0 {name=l363 lab=prop_nref}
C {lab_pin.sym} 2420 670 0 0 {name=l364 lab=vss}
C {lab_pin.sym} 2420 640 0 1 {name=l365 lab=vss}
T {36 fingers of the proportional tail's 0.3 um, so the narrow devices mirror each other; 36 rather than 100 puts the fallback loop's bandwidth at 1.1 to 1.9 MHz over corners and clocks, under the 2 MHz limit at the fastest (a 1:100 division gave about 0.5 MHz at tt and 0.8 GHz); the division sits in this mirror, whose diode carries the whole unit current and recovers within a cycle from the tails' gate charge (a 1:10 PMOS mirror into a one-finger diode left 30 % of the step unsettled 3 ns after a prop edge)} 2460 620 0 0 0.2 0.2 {}
C {capa.sym} -430 -40 0 0 {name=CW_QP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -430 -70 0 0 {name=l107 lab=osc_qp}
C {lab_pin.sym} -430 -10 0 0 {name=l108 lab=vss}
T {wire load} -400 -50 0 0 0.2 0.2 {}
C {capa.sym} 360 -40 0 0 {name=CW_QN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 -70 0 0 {name=l109 lab=osc_qn}
C {lab_pin.sym} 360 -10 0 0 {name=l110 lab=vss}
T {wire load} 390 -50 0 0 0.2 0.2 {}
C {capa.sym} 290 260 0 0 {name=CW_QTAIL m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 290 230 0 0 {name=l111 lab=tail_q}
C {lab_pin.sym} 290 290 0 0 {name=l112 lab=vss}
T {wire load} 320 250 0 0 0.2 0.2 {}
T {Injector bias} 1620 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -100 0 0 {name=MBIAS w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -100 0 0 {name=l113 lab=ibias_inj}
C {lab_pin.sym} 1640 -130 0 0 {name=l114 lab=ibias_inj}
C {lab_pin.sym} 1640 -70 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1640 -100 0 1 {name=l116 lab=vss}
T {takes the band-scaled current from bias_dac} 1680 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -100 0 0 {name=MMIRROR w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -100 0 0 {name=l117 lab=ibias_inj}
C {lab_pin.sym} 2180 -130 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 2180 -70 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2180 -100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -480 0 0 {name=MPBIAS w=24u l=0.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -480 0 0 {name=l121 lab=pbias}
C {lab_pin.sym} 2180 -450 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} 2180 -510 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2180 -480 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=MINJ_TAIL w=9.6u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -480 0 0 {name=l125 lab=pbias}
C {lab_pin.sym} 2720 -450 0 0 {name=l126 lab=inj_src}
C {lab_pin.sym} 2720 -510 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2720 -480 0 1 {name=l128 lab=vdd}
T {injector tail at 0.4 of ibias_inj (9.6 um against MPBIAS's 24 um), which follows the band current; 0.3 left the model's locking range at 1.02 % at ss in band 30, where the slower core puts 0.6 GHz, and the larger side stays under 2.5 % at every corner} 2760 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 -480 0 0 {name=RCM_TOP w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 -510 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 3640 -450 0 0 {name=l130 lab=gate_cm}
T {gate_cm at a third of vdd keeps the pair in saturation above the tails in the lowest band at ff, and the injector tail out of triode in the top band at ss} 3680 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -360 0 0 {name=CCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -390 0 0 {name=l131 lab=gate_cm}
C {lab_pin.sym} 3600 -330 0 0 {name=l132 lab=vss}
T {0.6 pF holds gate_cm against the pair's common-mode kick} 3640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 -230 0 0 {name=RCM w=0.5e-6 l=48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 -260 0 0 {name=l137 lab=gate_cm}
C {lab_pin.sym} 3640 -200 0 0 {name=l138 lab=vss}
T {25 kohm, half of RCM_TOP} 3680 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -360 0 0 {name=MINJ_P w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -360 0 0 {name=l139 lab=inj_gp}
C {lab_pin.sym} 2720 -330 0 0 {name=l140 lab=tail_i}
C {lab_pin.sym} 2720 -390 0 0 {name=l141 lab=inj_src}
C {lab_pin.sym} 2720 -360 0 1 {name=l142 lab=vdd}
T {drains into the two tails, whose second harmonics are in antiphase} 2760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -360 0 0 {name=MINJ_N w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 -360 0 0 {name=l143 lab=inj_gn}
C {lab_pin.sym} 3080 -330 0 0 {name=l144 lab=tail_q}
C {lab_pin.sym} 3080 -390 0 0 {name=l145 lab=inj_src}
C {lab_pin.sym} 3080 -360 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2700 -100 0 0 {name=CC_P model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 0 {name=l147 lab=cpl_p}
C {lab_pin.sym} 2700 -70 0 0 {name=l148 lab=inj_gp}
T {0.18 pF coupling} 2740 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3060 -100 0 0 {name=CC_N model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 -130 0 0 {name=l149 lab=cpl_n}
C {lab_pin.sym} 3060 -70 0 0 {name=l150 lab=inj_gn}
C {sg13g2_pr/rppd.sym} 2700 60 0 0 {name=RG_P w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 30 0 0 {name=l151 lab=gate_cm}
C {lab_pin.sym} 2700 90 0 0 {name=l152 lab=inj_gp}
T {20 kohm, corner about 45 MHz} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3060 60 0 0 {name=RG_N w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3060 30 0 0 {name=l153 lab=gate_cm}
C {lab_pin.sym} 3060 90 0 0 {name=l154 lab=inj_gn}
C {capa.sym} 3420 -100 0 0 {name=CW_INJP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3420 -130 0 0 {name=l155 lab=inj_gp}
C {lab_pin.sym} 3420 -70 0 0 {name=l156 lab=vss}
T {wire load} 3450 -110 0 0 0.2 0.2 {}
C {capa.sym} 3600 -100 0 0 {name=CW_INJN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3600 -130 0 0 {name=l157 lab=inj_gn}
C {lab_pin.sym} 3600 -70 0 0 {name=l158 lab=vss}
T {wire load} 3630 -110 0 0 0.2 0.2 {}
T {Injection enable} 1620 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 280 0 0 {name=MEN_INVP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 280 0 0 {name=l159 lab=inj_en}
C {lab_pin.sym} 1640 310 0 0 {name=l160 lab=inj_enb}
C {lab_pin.sym} 1640 250 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1640 280 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 400 0 0 {name=MEN_INVN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 400 0 0 {name=l163 lab=inj_en}
C {lab_pin.sym} 1640 370 0 0 {name=l164 lab=inj_enb}
C {lab_pin.sym} 1640 430 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 1640 400 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 280 0 0 {name=MSW_NP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 280 0 0 {name=l167 lab=inj_en}
C {lab_pin.sym} 2180 250 0 0 {name=l168 lab=rx_p}
C {lab_pin.sym} 2180 310 0 0 {name=l169 lab=cpl_p}
C {lab_pin.sym} 2180 280 0 1 {name=l170 lab=vss}
T {series switches ahead of CC so rx sees only the open switch when disabled} 2220 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MSW_PP w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 400 0 0 {name=l171 lab=inj_enb}
C {lab_pin.sym} 2180 430 0 0 {name=l172 lab=rx_p}
C {lab_pin.sym} 2180 370 0 0 {name=l173 lab=cpl_p}
C {lab_pin.sym} 2180 400 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 280 0 0 {name=MSW_NN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 280 0 0 {name=l175 lab=inj_en}
C {lab_pin.sym} 2720 250 0 0 {name=l176 lab=rx_n}
C {lab_pin.sym} 2720 310 0 0 {name=l177 lab=cpl_n}
C {lab_pin.sym} 2720 280 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MSW_PN w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 400 0 0 {name=l179 lab=inj_enb}
C {lab_pin.sym} 2720 430 0 0 {name=l180 lab=rx_n}
C {lab_pin.sym} 2720 370 0 0 {name=l181 lab=cpl_n}
C {lab_pin.sym} 2720 400 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/rppd.sym} 3780 280 0 0 {name=RKEEP_P w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 250 0 0 {name=l183 lab=rx_p}
C {lab_pin.sym} 3780 310 0 0 {name=l184 lab=cpl_p}
T {40 kohm keeps cpl at the rx common mode while the switches are open, so enabling gives no common-mode step on the gates} 3820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3780 420 0 0 {name=RKEEP_N w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 390 0 0 {name=l185 lab=rx_n}
C {lab_pin.sym} 3780 450 0 0 {name=l186 lab=cpl_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 280 0 0 {name=MTIE_P w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 280 0 0 {name=l187 lab=inj_enb}
C {lab_pin.sym} 3260 250 0 0 {name=l188 lab=inj_gp}
C {lab_pin.sym} 3260 310 0 0 {name=l189 lab=gate_cm}
C {lab_pin.sym} 3260 280 0 1 {name=l190 lab=vss}
T {ties the gates to gate_cm, so the pair splits its current evenly and the tail currents do not step} 3300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 400 0 0 {name=MTIE_N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 400 0 0 {name=l191 lab=inj_enb}
C {lab_pin.sym} 3260 370 0 0 {name=l192 lab=inj_gn}
C {lab_pin.sym} 3260 430 0 0 {name=l193 lab=gate_cm}
C {lab_pin.sym} 3260 400 0 1 {name=l194 lab=vss}

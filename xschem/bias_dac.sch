v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=band4}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=band3}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=band2}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=band1}
C {ipin.sym} -600 -1040 0 0 {name=p5 lab=band0}
C {ipin.sym} -600 -1000 0 0 {name=p6 lab=fine7}
C {ipin.sym} -600 -960 0 0 {name=p7 lab=fine6}
C {ipin.sym} -600 -920 0 0 {name=p8 lab=fine5}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=fine4}
C {ipin.sym} -600 -840 0 0 {name=p10 lab=fine3}
C {ipin.sym} -600 -800 0 0 {name=p11 lab=fine2}
C {ipin.sym} -600 -760 0 0 {name=p12 lab=fine1}
C {ipin.sym} -600 -720 0 0 {name=p13 lab=fine0}
C {opin.sym} -600 -680 0 0 {name=p14 lab=v_band}
C {opin.sym} -600 -640 0 0 {name=p15 lab=v_fine}
C {opin.sym} -600 -600 0 0 {name=p16 lab=ibias_rx}
C {opin.sym} -600 -560 0 0 {name=p17 lab=ibias_inj}
C {iopin.sym} -600 -520 0 0 {name=p18 lab=vdd}
C {iopin.sym} -600 -480 0 0 {name=p19 lab=vss}
T {========================================================================} -600 -1900 0 0 0.3 0.3 {}
T {bias_dac.sch   Tail gate voltages and bias currents} -600 -1870 0 0 0.3 0.3 {}
T {========================================================================} -600 -1840 0 0 0.3 0.3 {}
T {The band chain multiplies its feed by 1.0837 for each band code step, 12.1 times from band 0 to band 31,} -600 -1810 0 0 0.3 0.3 {}
T {and the ilo's tails mirror its branches: band tails 8.6 times I_A each, fine tails twice (I_F - I_sunk) each.} -600 -1780 0 0 0.3 0.3 {}
T {The feed comes from Vsg of a PMOS across an rsil resistor: the ilo's swing follows its loads' Vsg and its} -600 -1750 0 0 0.3 0.3 {}
T {f / I rises with temperature, so a current that falls 1.6 times from -40 to 125 C holds the frequency within 10 %.} -600 -1720 0 0 0.3 0.3 {}
T {The sinks take 0.51 of the fine branch at fine code 0 in every band, so the fine span stays near 12 %.} -600 -1690 0 0 0.3 0.3 {}
T {Idle sinks draw from dump, a copy of the fine branch, so a steering switch moves little charge onto v_fine.} -600 -1660 0 0 0.3 0.3 {}
T {Every chain mirror has input and output cascodes on one bias, so each copy sits at its diode's Vds.} -600 -1600 0 0 0.3 0.3 {}
T {The extra fingers of each stage have their own cascode at the same density, so the bit ratios hold at every corner.} -600 -1570 0 0 0.3 0.3 {}
T {Vsg over rsil reference} -1000 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/rsil.sym} -900 -1000 0 0 {name=RV w=0.5u l=1100u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -1030 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} -900 -970 0 1 {name=l902 lab=vref_a}
T {15.4 kOhm; rsil's +3100 ppm/K makes the reference fall 1.6 times from -40 to 125 C, as the ilo's f/I rises} -770 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -850 0 0 {name=MV1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -850 0 0 {name=l903 lab=vref_a}
C {lab_pin.sym} -880 -880 0 1 {name=l904 lab=vdd}
C {lab_pin.sym} -880 -820 0 1 {name=l905 lab=vref_b}
C {lab_pin.sym} -880 -850 0 1 {name=l906 lab=vdd}
T {its Vsg stands across RV, about 38 uA at tt; short, so Vsg follows the loads' threshold} -770 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -700 0 0 {name=MV2 w=32u l=0.26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -700 0 0 {name=l907 lab=vref_b}
C {lab_pin.sym} -880 -730 0 1 {name=l908 lab=vref_a}
C {lab_pin.sym} -880 -670 0 1 {name=l909 lab=vref_c}
C {lab_pin.sym} -880 -700 0 1 {name=l910 lab=vdd}
T {follower that carries RV's current; wide, so its gate stays above ground at ss and -40 C} -770 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -550 0 0 {name=MV3 w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -550 0 0 {name=l911 lab=vref_c}
C {lab_pin.sym} -880 -580 0 1 {name=l912 lab=vref_c}
C {lab_pin.sym} -880 -520 0 1 {name=l913 lab=vss}
C {lab_pin.sym} -880 -550 0 1 {name=l914 lab=vss}
T {diode of the loop mirror} -770 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -400 0 0 {name=MV4 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -400 0 0 {name=l915 lab=vref_c}
C {lab_pin.sym} -880 -430 0 1 {name=l916 lab=vref_b}
C {lab_pin.sym} -880 -370 0 1 {name=l917 lab=vss}
C {lab_pin.sym} -880 -400 0 1 {name=l918 lab=vss}
T {1:8 copy that biases MV1 at about 5 uA} -770 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -250 0 0 {name=MVSU w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -250 0 0 {name=l919 lab=vdd}
C {lab_pin.sym} -880 -280 0 1 {name=l920 lab=vref_b}
C {lab_pin.sym} -880 -220 0 1 {name=l921 lab=vss}
C {lab_pin.sym} -880 -250 0 1 {name=l922 lab=vss}
T {start-up leak, well under 1 uA, pulls MV2's gate down at power-up} -770 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -100 0 0 {name=MV5 w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -920 -100 0 0 {name=l923 lab=vref_c}
C {lab_pin.sym} -880 -130 0 1 {name=l924 lab=vsg_pgate}
C {lab_pin.sym} -880 -70 0 1 {name=l925 lab=vss}
C {lab_pin.sym} -880 -100 0 1 {name=l926 lab=vss}
T {1:1 copy of RV's current to the PMOS gate line} -770 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 50 0 0 {name=MV6 w=10u l=1u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -920 50 0 0 {name=l927 lab=vsg_pgate}
C {lab_pin.sym} -880 20 0 1 {name=l928 lab=vdd}
C {lab_pin.sym} -880 80 0 1 {name=l929 lab=vsg_pgate}
C {lab_pin.sym} -880 50 0 1 {name=l930 lab=vdd}
T {PMOS diode of the reference, 3.8 uA a um} -770 30 0 0 0.2 0.2 {}
T {Constant-gm reference and start-up} 0 -1300 0 0 0.4 0.4 {}
T {Bias current outputs} 900 -1300 0 0 0.4 0.4 {}
T {Band chain} 1800 -1300 0 0 0.4 0.4 {}
T {Cascode bias} 2700 -1300 0 0 0.4 0.4 {}
T {Band and fine branches} 3600 -1300 0 0 0.4 0.4 {}
T {Fine bit 0} 4500 -1300 0 0 0.4 0.4 {}
T {Fine bit 1} 5400 -1300 0 0 0.4 0.4 {}
T {Fine bit 2} 6300 -1300 0 0 0.4 0.4 {}
T {Fine bit 3} 7200 -1300 0 0 0.4 0.4 {}
T {Fine bit 4} 8100 -1300 0 0 0.4 0.4 {}
T {Fine bit 5} 9000 -1300 0 0 0.4 0.4 {}
T {Fine bit 6} 9900 -1300 0 0 0.4 0.4 {}
T {Fine bit 7} 10800 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1000 0 0 {name=MP1 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -1000 0 0 {name=l1 lab=ref_pgate}
C {lab_pin.sym} 120 -970 0 1 {name=l2 lab=ref_ngate}
C {lab_pin.sym} 120 -1030 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -1000 0 1 {name=l4 lab=vdd}
T {reference mirror, long L for output resistance} 230 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -850 0 0 {name=MP2 w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -850 0 0 {name=l5 lab=ref_pgate}
C {lab_pin.sym} 120 -820 0 1 {name=l6 lab=ref_pgate}
C {lab_pin.sym} 120 -880 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -850 0 1 {name=l8 lab=vdd}
T {reference mirror diode} 230 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -700 0 0 {name=MN1 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -700 0 0 {name=l9 lab=ref_ngate}
C {lab_pin.sym} 120 -730 0 1 {name=l10 lab=ref_ngate}
C {lab_pin.sym} 120 -670 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 -700 0 1 {name=l12 lab=vss}
T {unit device of the beta multiplier} 230 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -550 0 0 {name=MN2 w=16u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -550 0 0 {name=l13 lab=ref_ngate}
C {lab_pin.sym} 120 -580 0 1 {name=l14 lab=ref_pgate}
C {lab_pin.sym} 120 -520 0 1 {name=l15 lab=ref_source}
C {lab_pin.sym} 120 -550 0 1 {name=l16 lab=vss}
T {4x device, sets gm with RS} 230 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -400 0 0 {name=RS w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 1 {name=l17 lab=ref_source}
C {lab_pin.sym} 100 -370 0 1 {name=l18 lab=vss}
T {sets gm = 1/RS scale, about 10 uA} 230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=MPSU w=0.3u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 -220 0 1 {name=l20 lab=startup}
C {lab_pin.sym} 120 -280 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 -250 0 1 {name=l22 lab=vdd}
T {weak pull-up, under 0.5 uA} 230 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNSENSE w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l23 lab=ref_ngate}
C {lab_pin.sym} 120 -130 0 1 {name=l24 lab=startup}
C {lab_pin.sym} 120 -70 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l26 lab=vss}
T {copies MN1, pulls startup low once running} 230 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MNKICK w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l27 lab=startup}
C {lab_pin.sym} 120 20 0 1 {name=l28 lab=ref_pgate}
C {lab_pin.sym} 120 80 0 1 {name=l29 lab=ref_ngate}
C {lab_pin.sym} 120 50 0 1 {name=l30 lab=vss}
T {kick, off when startup is low} 230 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1000 0 0 {name=MPRX w=20u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -1000 0 0 {name=l31 lab=ref_pgate}
C {lab_pin.sym} 1020 -970 0 1 {name=l32 lab=ibias_rx}
C {lab_pin.sym} 1020 -1030 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1020 -1000 0 1 {name=l34 lab=vdd}
T {5x reference, 50 uA sourced} 1130 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -850 0 0 {name=MPINJ w=20u l=2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -850 0 0 {name=l35 lab=chain5}
C {lab_pin.sym} 1020 -820 0 1 {name=l36 lab=ibias_inj}
C {lab_pin.sym} 1020 -880 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1020 -850 0 1 {name=l38 lab=vdd}
T {1x the band chain output, 6.4 uA at band 0 to 75 uA at band 31 at tt, so the injection follows the tail current over bands and corners} 1130 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -700 0 0 {name=CREF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -730 0 1 {name=l39 lab=ref_pgate}
C {lab_pin.sym} 1000 -670 0 1 {name=l40 lab=vdd}
T {gate filter on the mirror} 1130 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1000 0 0 {name=MPCV w=1.8u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -1000 0 0 {name=l931 lab=vsg_pgate}
C {lab_pin.sym} 1920 -1030 0 1 {name=l932 lab=vdd}
C {lab_pin.sym} 1920 -970 0 1 {name=l933 lab=chain0}
C {lab_pin.sym} 1920 -1000 0 1 {name=l934 lab=vdd}
T {chain feed, 0.18 of the reference, about 7 uA at tt; sets band 0 near 0.25 GHz at tt} 2030 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -850 0 0 {name=MNI0 w=11.25u l=0.5u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -850 0 0 {name=l45 lab=bias_ncas}
C {lab_pin.sym} 1920 -880 0 1 {name=l46 lab=chain0}
C {lab_pin.sym} 1920 -820 0 1 {name=l47 lab=diode0}
C {lab_pin.sym} 1920 -850 0 1 {name=l48 lab=vss}
T {input cascode, sets diode Vds} 2030 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -700 0 0 {name=MND0 w=22.5u l=4u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -700 0 0 {name=l49 lab=chain0}
C {lab_pin.sym} 1920 -730 0 1 {name=l50 lab=diode0}
C {lab_pin.sym} 1920 -670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1920 -700 0 1 {name=l52 lab=vss}
T {stage 0 diode, 45 fingers} 2030 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -550 0 0 {name=MNO0 w=22.5u l=4u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -550 0 0 {name=l53 lab=chain0}
C {lab_pin.sym} 1920 -580 0 1 {name=l54 lab=cascode0}
C {lab_pin.sym} 1920 -520 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1920 -550 0 1 {name=l56 lab=vss}
T {unit copy} 2030 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=MNC0 w=11.25u l=0.5u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -400 0 0 {name=l57 lab=bias_ncas}
C {lab_pin.sym} 1920 -430 0 1 {name=l58 lab=chain1}
C {lab_pin.sym} 1920 -370 0 1 {name=l59 lab=cascode0}
C {lab_pin.sym} 1920 -400 0 1 {name=l60 lab=vss}
T {output cascode} 2030 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -250 0 0 {name=MNE0 w=1.88u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -250 0 0 {name=l61 lab=chain0}
C {lab_pin.sym} 1920 -280 0 1 {name=l62 lab=extra0}
C {lab_pin.sym} 1920 -220 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1920 -250 0 1 {name=l64 lab=vss}
T {bit 0: 0.0837 of the diode, x1.0837} 2030 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MNW0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -100 0 0 {name=l65 lab=band0}
C {lab_pin.sym} 1920 -130 0 1 {name=l66 lab=extra_cascode0}
C {lab_pin.sym} 1920 -70 0 1 {name=l67 lab=extra0}
C {lab_pin.sym} 1920 -100 0 1 {name=l68 lab=vss}
T {switch} 2030 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 50 0 0 {name=MNCE0 w=0.94u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 50 0 0 {name=l69 lab=bias_ncas}
C {lab_pin.sym} 1920 20 0 1 {name=l70 lab=chain1}
C {lab_pin.sym} 1920 80 0 1 {name=l71 lab=extra_cascode0}
C {lab_pin.sym} 1920 50 0 1 {name=l72 lab=vss}
T {own cascode, same density as MNC} 2030 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 0 0 {name=MPI1 w=22.5u l=0.5u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l73 lab=bias_pcas}
C {lab_pin.sym} 1920 230 0 1 {name=l74 lab=chain1}
C {lab_pin.sym} 1920 170 0 1 {name=l75 lab=diode1}
C {lab_pin.sym} 1920 200 0 1 {name=l76 lab=vdd}
T {input cascode, sets diode Vds} 2030 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 350 0 0 {name=MPD1 w=22.5u l=4u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 350 0 0 {name=l77 lab=chain1}
C {lab_pin.sym} 1920 380 0 1 {name=l78 lab=diode1}
C {lab_pin.sym} 1920 320 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1920 350 0 1 {name=l80 lab=vdd}
T {stage 1 diode, 45 fingers} 2030 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MPO1 w=22.5u l=4u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 500 0 0 {name=l81 lab=chain1}
C {lab_pin.sym} 1920 530 0 1 {name=l82 lab=cascode1}
C {lab_pin.sym} 1920 470 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1920 500 0 1 {name=l84 lab=vdd}
T {unit copy} 2030 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 650 0 0 {name=MPC1 w=22.5u l=0.5u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 650 0 0 {name=l85 lab=bias_pcas}
C {lab_pin.sym} 1920 680 0 1 {name=l86 lab=chain2}
C {lab_pin.sym} 1920 620 0 1 {name=l87 lab=cascode1}
C {lab_pin.sym} 1920 650 0 1 {name=l88 lab=vdd}
T {output cascode} 2030 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=MPE1 w=3.92u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 800 0 0 {name=l89 lab=chain1}
C {lab_pin.sym} 1920 830 0 1 {name=l90 lab=extra1}
C {lab_pin.sym} 1920 770 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1920 800 0 1 {name=l92 lab=vdd}
T {bit 1: 0.174 of the diode, x1.0837^2} 2030 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 950 0 0 {name=MPCE1 w=3.92u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 950 0 0 {name=l93 lab=bias_pcas}
C {lab_pin.sym} 1920 980 0 1 {name=l94 lab=extra_cascode1}
C {lab_pin.sym} 1920 920 0 1 {name=l95 lab=extra1}
C {lab_pin.sym} 1920 950 0 1 {name=l96 lab=vdd}
T {own cascode, same density as MPC} 2030 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=MNW1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1100 0 0 {name=l97 lab=band1}
C {lab_pin.sym} 1920 1070 0 1 {name=l98 lab=chain2}
C {lab_pin.sym} 1920 1130 0 1 {name=l99 lab=extra_cascode1}
C {lab_pin.sym} 1920 1100 0 1 {name=l100 lab=vss}
T {switch, passes the low diode node} 2030 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1250 0 0 {name=MNI2 w=11u l=0.5u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1250 0 0 {name=l101 lab=bias_ncas}
C {lab_pin.sym} 1920 1220 0 1 {name=l102 lab=chain2}
C {lab_pin.sym} 1920 1280 0 1 {name=l103 lab=diode2}
C {lab_pin.sym} 1920 1250 0 1 {name=l104 lab=vss}
T {input cascode, sets diode Vds} 2030 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1400 0 0 {name=MND2 w=22u l=4u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1400 0 0 {name=l105 lab=chain2}
C {lab_pin.sym} 1920 1370 0 1 {name=l106 lab=diode2}
C {lab_pin.sym} 1920 1430 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1920 1400 0 1 {name=l108 lab=vss}
T {stage 2 diode, 44 fingers} 2030 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1550 0 0 {name=MNO2 w=22u l=4u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1550 0 0 {name=l109 lab=chain2}
C {lab_pin.sym} 1920 1520 0 1 {name=l110 lab=cascode2}
C {lab_pin.sym} 1920 1580 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1920 1550 0 1 {name=l112 lab=vss}
T {unit copy} 2030 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1700 0 0 {name=MNC2 w=11u l=0.5u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1700 0 0 {name=l113 lab=bias_ncas}
C {lab_pin.sym} 1920 1670 0 1 {name=l114 lab=chain3}
C {lab_pin.sym} 1920 1730 0 1 {name=l115 lab=cascode2}
C {lab_pin.sym} 1920 1700 0 1 {name=l116 lab=vss}
T {output cascode} 2030 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1850 0 0 {name=MNE2 w=8.34u l=4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1850 0 0 {name=l117 lab=chain2}
C {lab_pin.sym} 1920 1820 0 1 {name=l118 lab=extra2}
C {lab_pin.sym} 1920 1880 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1920 1850 0 1 {name=l120 lab=vss}
T {bit 2: 0.379 of the diode, x1.0837^4} 2030 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2000 0 0 {name=MNW2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2000 0 0 {name=l121 lab=band2}
C {lab_pin.sym} 1920 1970 0 1 {name=l122 lab=extra_cascode2}
C {lab_pin.sym} 1920 2030 0 1 {name=l123 lab=extra2}
C {lab_pin.sym} 1920 2000 0 1 {name=l124 lab=vss}
T {switch, 0.2 V at most at the top band} 2030 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2150 0 0 {name=MNCE2 w=4.17u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2150 0 0 {name=l125 lab=bias_ncas}
C {lab_pin.sym} 1920 2120 0 1 {name=l126 lab=chain3}
C {lab_pin.sym} 1920 2180 0 1 {name=l127 lab=extra_cascode2}
C {lab_pin.sym} 1920 2150 0 1 {name=l128 lab=vss}
T {own cascode, same density as MNC} 2030 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2300 0 0 {name=MPI3 w=31.5u l=0.5u ng=63 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2300 0 0 {name=l129 lab=bias_pcas}
C {lab_pin.sym} 1920 2330 0 1 {name=l130 lab=chain3}
C {lab_pin.sym} 1920 2270 0 1 {name=l131 lab=diode3}
C {lab_pin.sym} 1920 2300 0 1 {name=l132 lab=vdd}
T {input cascode, sets diode Vds} 2030 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2450 0 0 {name=MPD3 w=31.5u l=4u ng=63 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2450 0 0 {name=l133 lab=chain3}
C {lab_pin.sym} 1920 2480 0 1 {name=l134 lab=diode3}
C {lab_pin.sym} 1920 2420 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1920 2450 0 1 {name=l136 lab=vdd}
T {stage 3 diode, 63 fingers} 2030 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2600 0 0 {name=MPO3 w=31.5u l=4u ng=63 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2600 0 0 {name=l137 lab=chain3}
C {lab_pin.sym} 1920 2630 0 1 {name=l138 lab=cascode3}
C {lab_pin.sym} 1920 2570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1920 2600 0 1 {name=l140 lab=vdd}
T {unit copy} 2030 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2750 0 0 {name=MPC3 w=31.5u l=0.5u ng=63 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2750 0 0 {name=l141 lab=bias_pcas}
C {lab_pin.sym} 1920 2780 0 1 {name=l142 lab=chain4}
C {lab_pin.sym} 1920 2720 0 1 {name=l143 lab=cascode3}
C {lab_pin.sym} 1920 2750 0 1 {name=l144 lab=vdd}
T {output cascode} 2030 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2900 0 0 {name=MPE3 w=28.4u l=4u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2900 0 0 {name=l145 lab=chain3}
C {lab_pin.sym} 1920 2930 0 1 {name=l146 lab=extra3}
C {lab_pin.sym} 1920 2870 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1920 2900 0 1 {name=l148 lab=vdd}
T {bit 3: 0.903 of the diode, x1.0837^8} 2030 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3050 0 0 {name=MPCE3 w=28.4u l=0.5u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 3050 0 0 {name=l149 lab=bias_pcas}
C {lab_pin.sym} 1920 3080 0 1 {name=l150 lab=extra_cascode3}
C {lab_pin.sym} 1920 3020 0 1 {name=l151 lab=extra3}
C {lab_pin.sym} 1920 3050 0 1 {name=l152 lab=vdd}
T {own cascode, same density as MPC} 2030 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3200 0 0 {name=MNW3 w=3u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3200 0 0 {name=l153 lab=band3}
C {lab_pin.sym} 1920 3170 0 1 {name=l154 lab=chain4}
C {lab_pin.sym} 1920 3230 0 1 {name=l155 lab=extra_cascode3}
C {lab_pin.sym} 1920 3200 0 1 {name=l156 lab=vss}
T {switch, 0.2 V at most at the top band} 2030 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3350 0 0 {name=MNI4 w=15u l=0.5u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3350 0 0 {name=l157 lab=bias_ncas}
C {lab_pin.sym} 1920 3320 0 1 {name=l158 lab=chain4}
C {lab_pin.sym} 1920 3380 0 1 {name=l159 lab=diode4}
C {lab_pin.sym} 1920 3350 0 1 {name=l160 lab=vss}
T {input cascode, sets diode Vds} 2030 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3500 0 0 {name=MND4 w=30u l=4u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3500 0 0 {name=l161 lab=chain4}
C {lab_pin.sym} 1920 3470 0 1 {name=l162 lab=diode4}
C {lab_pin.sym} 1920 3530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1920 3500 0 1 {name=l164 lab=vss}
T {stage 4 diode, 60 fingers} 2030 3480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3650 0 0 {name=MNO4 w=30u l=4u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3650 0 0 {name=l165 lab=chain4}
C {lab_pin.sym} 1920 3620 0 1 {name=l166 lab=cascode4}
C {lab_pin.sym} 1920 3680 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1920 3650 0 1 {name=l168 lab=vss}
T {unit copy} 2030 3630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3800 0 0 {name=MNC4 w=15u l=0.5u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3800 0 0 {name=l169 lab=bias_ncas}
C {lab_pin.sym} 1920 3770 0 1 {name=l170 lab=chain5}
C {lab_pin.sym} 1920 3830 0 1 {name=l171 lab=cascode4}
C {lab_pin.sym} 1920 3800 0 1 {name=l172 lab=vss}
T {output cascode} 2030 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3950 0 0 {name=MNE4 w=78.6u l=4u ng=157 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3950 0 0 {name=l173 lab=chain4}
C {lab_pin.sym} 1920 3920 0 1 {name=l174 lab=extra4}
C {lab_pin.sym} 1920 3980 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1920 3950 0 1 {name=l176 lab=vss}
T {bit 4: 2.62 of the diode, x1.0837^16} 2030 3930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 4100 0 0 {name=MNW4 w=6u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 4100 0 0 {name=l177 lab=band4}
C {lab_pin.sym} 1920 4070 0 1 {name=l178 lab=extra_cascode4}
C {lab_pin.sym} 1920 4130 0 1 {name=l179 lab=extra4}
C {lab_pin.sym} 1920 4100 0 1 {name=l180 lab=vss}
T {switch, 0.2 V at most at the top band} 2030 4080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 4250 0 0 {name=MNCE4 w=39.3u l=0.5u ng=157 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 4250 0 0 {name=l181 lab=bias_ncas}
C {lab_pin.sym} 1920 4220 0 1 {name=l182 lab=chain5}
C {lab_pin.sym} 1920 4280 0 1 {name=l183 lab=extra_cascode4}
C {lab_pin.sym} 1920 4250 0 1 {name=l184 lab=vss}
T {own cascode, same density as MNC} 2030 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 4400 0 0 {name=MPD5 w=20u l=2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 4400 0 0 {name=l185 lab=chain5}
C {lab_pin.sym} 1920 4430 0 1 {name=l186 lab=chain5}
C {lab_pin.sym} 1920 4370 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1920 4400 0 1 {name=l188 lab=vdd}
T {chain output diode} 2030 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 4550 0 0 {name=CBG model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 4520 0 1 {name=l189 lab=chain5}
C {lab_pin.sym} 1900 4580 0 1 {name=l190 lab=vdd}
T {gate filter for the output copies} 2030 4530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1000 0 0 {name=MPBN w=6u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -1000 0 0 {name=l191 lab=ref_pgate}
C {lab_pin.sym} 2820 -970 0 1 {name=l192 lab=bias_ncas}
C {lab_pin.sym} 2820 -1030 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2820 -1000 0 1 {name=l194 lab=vdd}
T {about 15 uA from the constant-gm reference; the cascodes hold the chain diodes' Vds over the chain's 6 to 75 uA} 2930 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -850 0 0 {name=CNC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -880 0 1 {name=l195 lab=bias_ncas}
C {lab_pin.sym} 2800 -820 0 1 {name=l196 lab=vss}
T {holds the cascode gates when the sinks switch} 2930 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -700 0 0 {name=MNBA w=10u l=0.5u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -700 0 0 {name=l197 lab=bias_ncas}
C {lab_pin.sym} 2820 -730 0 1 {name=l198 lab=bias_ncas}
C {lab_pin.sym} 2820 -670 0 1 {name=l199 lab=bias_nstack}
C {lab_pin.sym} 2820 -700 0 1 {name=l200 lab=vss}
T {matches the cascode density} 2930 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -550 0 0 {name=MNBB w=4.2u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -550 0 0 {name=l201 lab=bias_ncas}
C {lab_pin.sym} 2820 -580 0 1 {name=l202 lab=bias_nstack}
C {lab_pin.sym} 2820 -520 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2820 -550 0 1 {name=l204 lab=vss}
T {triode, about 0.12 V under the cascodes at 15 uA of bias} 2930 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=MNBP w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -400 0 0 {name=l205 lab=ref_ngate}
C {lab_pin.sym} 2820 -430 0 1 {name=l206 lab=bias_pcas}
C {lab_pin.sym} 2820 -370 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2820 -400 0 1 {name=l208 lab=vss}
T {about 15 uA from the constant-gm reference; the cascodes hold the chain diodes' Vds over the chain's 6 to 75 uA} 2930 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -250 0 0 {name=MPBA w=20u l=0.5u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -250 0 0 {name=l209 lab=bias_pcas}
C {lab_pin.sym} 2820 -220 0 1 {name=l210 lab=bias_pcas}
C {lab_pin.sym} 2820 -280 0 1 {name=l211 lab=bias_pstack}
C {lab_pin.sym} 2820 -250 0 1 {name=l212 lab=vdd}
T {matches the cascode density} 2930 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MPBB w=4.2u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l213 lab=bias_pcas}
C {lab_pin.sym} 2820 -70 0 1 {name=l214 lab=bias_pstack}
C {lab_pin.sym} 2820 -130 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2820 -100 0 1 {name=l216 lab=vdd}
T {triode, about 0.12 V under the cascodes at 15 uA of bias} 2930 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -1000 0 0 {name=MPA w=8u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -1000 0 0 {name=l217 lab=chain5}
C {lab_pin.sym} 3720 -970 0 1 {name=l218 lab=v_band}
C {lab_pin.sym} 3720 -1030 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 3720 -1000 0 1 {name=l220 lab=vdd}
T {band branch, 0.4 of the chain output} 3830 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -850 0 0 {name=MPF w=20u l=2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -850 0 0 {name=l221 lab=chain5}
C {lab_pin.sym} 3720 -820 0 1 {name=l222 lab=v_fine}
C {lab_pin.sym} 3720 -880 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 3720 -850 0 1 {name=l224 lab=vdd}
T {fine branch current} 3830 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -700 0 0 {name=MPR w=2.34u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -700 0 0 {name=l225 lab=chain5}
C {lab_pin.sym} 3720 -670 0 1 {name=l226 lab=dac_top}
C {lab_pin.sym} 3720 -730 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 3720 -700 0 1 {name=l228 lab=vdd}
T {sink reference, 0.117 of the chain output: 255 units sink 0.51 of the fine branch, a 12 % fine span in every band, which holds a 5.2 % band step, two 2.5 % lock edges and 16 codes at each end} 3830 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -550 0 0 {name=MNBR w=5.6u l=0.26u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -550 0 0 {name=l935 lab=v_band}
C {lab_pin.sym} 3720 -580 0 1 {name=l936 lab=v_band}
C {lab_pin.sym} 3720 -520 0 1 {name=l937 lab=vss}
C {lab_pin.sym} 3720 -550 0 1 {name=l938 lab=vss}
T {diode at the band tails' length, so each 48u tail carries 8.6 times the band branch} 3830 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -400 0 0 {name=MNFR w=18u l=0.26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -400 0 0 {name=l939 lab=v_fine}
C {lab_pin.sym} 3720 -430 0 1 {name=l940 lab=v_fine}
C {lab_pin.sym} 3720 -370 0 1 {name=l941 lab=vss}
C {lab_pin.sym} 3720 -400 0 1 {name=l942 lab=vss}
T {diode at the fine tails' length, so each 36u tail carries twice the fine branch} 3830 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -250 0 0 {name=MPDUMP w=20u l=2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 -250 0 0 {name=l233 lab=chain5}
C {lab_pin.sym} 3720 -220 0 1 {name=l234 lab=dump}
C {lab_pin.sym} 3720 -280 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 3720 -250 0 1 {name=l236 lab=vdd}
T {copy of the fine branch for the idle sinks} 3830 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -100 0 0 {name=MNDR w=18u l=0.26u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 -100 0 0 {name=l943 lab=dump}
C {lab_pin.sym} 3720 -130 0 1 {name=l944 lab=dump}
C {lab_pin.sym} 3720 -70 0 1 {name=l945 lab=vss}
C {lab_pin.sym} 3720 -100 0 1 {name=l946 lab=vss}
T {copy of MNFR, so dump sits at v_fine and steering moves little charge} 3830 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 500 0 0 {name=CVB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3700 470 0 1 {name=l249 lab=v_band}
C {lab_pin.sym} 3700 530 0 1 {name=l250 lab=vss}
T {v_band decoupling} 3830 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 650 0 0 {name=MNDC w=14.5u l=0.5u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 650 0 0 {name=l251 lab=bias_ncas}
C {lab_pin.sym} 3720 620 0 1 {name=l252 lab=dac_top}
C {lab_pin.sym} 3720 680 0 1 {name=l253 lab=dac_drain}
C {lab_pin.sym} 3720 650 0 1 {name=l254 lab=vss}
T {cascode, same density as the sink cascodes} 3830 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 800 0 0 {name=MNDAC w=8.7u l=1u ng=58 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 800 0 0 {name=l255 lab=dac_top}
C {lab_pin.sym} 3720 770 0 1 {name=l256 lab=dac_drain}
C {lab_pin.sym} 3720 830 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 3720 800 0 1 {name=l258 lab=vss}
T {sink reference, 58 units, sets the fine span} 3830 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -1000 0 0 {name=MNU0 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -1000 0 0 {name=l259 lab=dac_top}
C {lab_pin.sym} 4620 -1030 0 1 {name=l260 lab=sink0}
C {lab_pin.sym} 4620 -970 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 4620 -1000 0 1 {name=l262 lab=vss}
T {1 units} 4730 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -850 0 0 {name=MNFC0 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -850 0 0 {name=l263 lab=bias_ncas}
C {lab_pin.sym} 4620 -880 0 1 {name=l264 lab=steer0}
C {lab_pin.sym} 4620 -820 0 1 {name=l265 lab=sink0}
C {lab_pin.sym} 4620 -850 0 1 {name=l266 lab=vss}
T {cascode} 4730 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -700 0 0 {name=MNSF0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -700 0 0 {name=l267 lab=fine0_b}
C {lab_pin.sym} 4620 -730 0 1 {name=l268 lab=v_fine}
C {lab_pin.sym} 4620 -670 0 1 {name=l269 lab=steer0}
C {lab_pin.sym} 4620 -700 0 1 {name=l270 lab=vss}
T {sinks from v_fine when the bit is low} 4730 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -550 0 0 {name=MNSL0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -550 0 0 {name=l271 lab=fine0}
C {lab_pin.sym} 4620 -580 0 1 {name=l272 lab=dump}
C {lab_pin.sym} 4620 -520 0 1 {name=l273 lab=steer0}
C {lab_pin.sym} 4620 -550 0 1 {name=l274 lab=vss}
T {sinks from dump when the bit is high} 4730 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -400 0 0 {name=MPV0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -400 0 0 {name=l275 lab=fine0}
C {lab_pin.sym} 4620 -370 0 1 {name=l276 lab=fine0_b}
C {lab_pin.sym} 4620 -430 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 4620 -400 0 1 {name=l278 lab=vdd}
T {inverter} 4730 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -250 0 0 {name=MNV0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -250 0 0 {name=l279 lab=fine0}
C {lab_pin.sym} 4620 -280 0 1 {name=l280 lab=fine0_b}
C {lab_pin.sym} 4620 -220 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 4620 -250 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -1000 0 0 {name=MNU1 w=0.3u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 -1000 0 0 {name=l283 lab=dac_top}
C {lab_pin.sym} 5520 -1030 0 1 {name=l284 lab=sink1}
C {lab_pin.sym} 5520 -970 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 5520 -1000 0 1 {name=l286 lab=vss}
T {2 units} 5630 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -850 0 0 {name=MNFC1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 -850 0 0 {name=l287 lab=bias_ncas}
C {lab_pin.sym} 5520 -880 0 1 {name=l288 lab=steer1}
C {lab_pin.sym} 5520 -820 0 1 {name=l289 lab=sink1}
C {lab_pin.sym} 5520 -850 0 1 {name=l290 lab=vss}
T {cascode} 5630 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -700 0 0 {name=MNSF1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 -700 0 0 {name=l291 lab=fine1_b}
C {lab_pin.sym} 5520 -730 0 1 {name=l292 lab=v_fine}
C {lab_pin.sym} 5520 -670 0 1 {name=l293 lab=steer1}
C {lab_pin.sym} 5520 -700 0 1 {name=l294 lab=vss}
T {sinks from v_fine when the bit is low} 5630 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -550 0 0 {name=MNSL1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 -550 0 0 {name=l295 lab=fine1}
C {lab_pin.sym} 5520 -580 0 1 {name=l296 lab=dump}
C {lab_pin.sym} 5520 -520 0 1 {name=l297 lab=steer1}
C {lab_pin.sym} 5520 -550 0 1 {name=l298 lab=vss}
T {sinks from dump when the bit is high} 5630 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -400 0 0 {name=MPV1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 -400 0 0 {name=l299 lab=fine1}
C {lab_pin.sym} 5520 -370 0 1 {name=l300 lab=fine1_b}
C {lab_pin.sym} 5520 -430 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 5520 -400 0 1 {name=l302 lab=vdd}
T {inverter} 5630 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -250 0 0 {name=MNV1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 -250 0 0 {name=l303 lab=fine1}
C {lab_pin.sym} 5520 -280 0 1 {name=l304 lab=fine1_b}
C {lab_pin.sym} 5520 -220 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 5520 -250 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -1000 0 0 {name=MNU2 w=0.6u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 -1000 0 0 {name=l307 lab=dac_top}
C {lab_pin.sym} 6420 -1030 0 1 {name=l308 lab=sink2}
C {lab_pin.sym} 6420 -970 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 6420 -1000 0 1 {name=l310 lab=vss}
T {4 units} 6530 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -850 0 0 {name=MNFC2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 -850 0 0 {name=l311 lab=bias_ncas}
C {lab_pin.sym} 6420 -880 0 1 {name=l312 lab=steer2}
C {lab_pin.sym} 6420 -820 0 1 {name=l313 lab=sink2}
C {lab_pin.sym} 6420 -850 0 1 {name=l314 lab=vss}
T {cascode} 6530 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -700 0 0 {name=MNSF2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 -700 0 0 {name=l315 lab=fine2_b}
C {lab_pin.sym} 6420 -730 0 1 {name=l316 lab=v_fine}
C {lab_pin.sym} 6420 -670 0 1 {name=l317 lab=steer2}
C {lab_pin.sym} 6420 -700 0 1 {name=l318 lab=vss}
T {sinks from v_fine when the bit is low} 6530 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -550 0 0 {name=MNSL2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 -550 0 0 {name=l319 lab=fine2}
C {lab_pin.sym} 6420 -580 0 1 {name=l320 lab=dump}
C {lab_pin.sym} 6420 -520 0 1 {name=l321 lab=steer2}
C {lab_pin.sym} 6420 -550 0 1 {name=l322 lab=vss}
T {sinks from dump when the bit is high} 6530 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -400 0 0 {name=MPV2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6380 -400 0 0 {name=l323 lab=fine2}
C {lab_pin.sym} 6420 -370 0 1 {name=l324 lab=fine2_b}
C {lab_pin.sym} 6420 -430 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 6420 -400 0 1 {name=l326 lab=vdd}
T {inverter} 6530 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -250 0 0 {name=MNV2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 -250 0 0 {name=l327 lab=fine2}
C {lab_pin.sym} 6420 -280 0 1 {name=l328 lab=fine2_b}
C {lab_pin.sym} 6420 -220 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 6420 -250 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -1000 0 0 {name=MNU3 w=1.2u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -1000 0 0 {name=l331 lab=dac_top}
C {lab_pin.sym} 7320 -1030 0 1 {name=l332 lab=sink3}
C {lab_pin.sym} 7320 -970 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 7320 -1000 0 1 {name=l334 lab=vss}
T {8 units} 7430 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -850 0 0 {name=MNFC3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -850 0 0 {name=l335 lab=bias_ncas}
C {lab_pin.sym} 7320 -880 0 1 {name=l336 lab=steer3}
C {lab_pin.sym} 7320 -820 0 1 {name=l337 lab=sink3}
C {lab_pin.sym} 7320 -850 0 1 {name=l338 lab=vss}
T {cascode} 7430 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -700 0 0 {name=MNSF3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -700 0 0 {name=l339 lab=fine3_b}
C {lab_pin.sym} 7320 -730 0 1 {name=l340 lab=v_fine}
C {lab_pin.sym} 7320 -670 0 1 {name=l341 lab=steer3}
C {lab_pin.sym} 7320 -700 0 1 {name=l342 lab=vss}
T {sinks from v_fine when the bit is low} 7430 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -550 0 0 {name=MNSL3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -550 0 0 {name=l343 lab=fine3}
C {lab_pin.sym} 7320 -580 0 1 {name=l344 lab=dump}
C {lab_pin.sym} 7320 -520 0 1 {name=l345 lab=steer3}
C {lab_pin.sym} 7320 -550 0 1 {name=l346 lab=vss}
T {sinks from dump when the bit is high} 7430 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7300 -400 0 0 {name=MPV3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7280 -400 0 0 {name=l347 lab=fine3}
C {lab_pin.sym} 7320 -370 0 1 {name=l348 lab=fine3_b}
C {lab_pin.sym} 7320 -430 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 7320 -400 0 1 {name=l350 lab=vdd}
T {inverter} 7430 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -250 0 0 {name=MNV3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7280 -250 0 0 {name=l351 lab=fine3}
C {lab_pin.sym} 7320 -280 0 1 {name=l352 lab=fine3_b}
C {lab_pin.sym} 7320 -220 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 7320 -250 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -1000 0 0 {name=MNU4 w=2.4u l=1u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 -1000 0 0 {name=l355 lab=dac_top}
C {lab_pin.sym} 8220 -1030 0 1 {name=l356 lab=sink4}
C {lab_pin.sym} 8220 -970 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 8220 -1000 0 1 {name=l358 lab=vss}
T {16 units} 8330 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -850 0 0 {name=MNFC4 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 -850 0 0 {name=l359 lab=bias_ncas}
C {lab_pin.sym} 8220 -880 0 1 {name=l360 lab=steer4}
C {lab_pin.sym} 8220 -820 0 1 {name=l361 lab=sink4}
C {lab_pin.sym} 8220 -850 0 1 {name=l362 lab=vss}
T {cascode} 8330 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -700 0 0 {name=MNSF4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 -700 0 0 {name=l363 lab=fine4_b}
C {lab_pin.sym} 8220 -730 0 1 {name=l364 lab=v_fine}
C {lab_pin.sym} 8220 -670 0 1 {name=l365 lab=steer4}
C {lab_pin.sym} 8220 -700 0 1 {name=l366 lab=vss}
T {sinks from v_fine when the bit is low} 8330 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -550 0 0 {name=MNSL4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 -550 0 0 {name=l367 lab=fine4}
C {lab_pin.sym} 8220 -580 0 1 {name=l368 lab=dump}
C {lab_pin.sym} 8220 -520 0 1 {name=l369 lab=steer4}
C {lab_pin.sym} 8220 -550 0 1 {name=l370 lab=vss}
T {sinks from dump when the bit is high} 8330 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 -400 0 0 {name=MPV4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8180 -400 0 0 {name=l371 lab=fine4}
C {lab_pin.sym} 8220 -370 0 1 {name=l372 lab=fine4_b}
C {lab_pin.sym} 8220 -430 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 8220 -400 0 1 {name=l374 lab=vdd}
T {inverter} 8330 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -250 0 0 {name=MNV4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 -250 0 0 {name=l375 lab=fine4}
C {lab_pin.sym} 8220 -280 0 1 {name=l376 lab=fine4_b}
C {lab_pin.sym} 8220 -220 0 1 {name=l377 lab=vss}
C {lab_pin.sym} 8220 -250 0 1 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 -1000 0 0 {name=MNU5 w=4.8u l=1u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9080 -1000 0 0 {name=l379 lab=dac_top}
C {lab_pin.sym} 9120 -1030 0 1 {name=l380 lab=sink5}
C {lab_pin.sym} 9120 -970 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 9120 -1000 0 1 {name=l382 lab=vss}
T {32 units} 9230 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 -850 0 0 {name=MNFC5 w=8u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9080 -850 0 0 {name=l383 lab=bias_ncas}
C {lab_pin.sym} 9120 -880 0 1 {name=l384 lab=steer5}
C {lab_pin.sym} 9120 -820 0 1 {name=l385 lab=sink5}
C {lab_pin.sym} 9120 -850 0 1 {name=l386 lab=vss}
T {cascode} 9230 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 -700 0 0 {name=MNSF5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9080 -700 0 0 {name=l387 lab=fine5_b}
C {lab_pin.sym} 9120 -730 0 1 {name=l388 lab=v_fine}
C {lab_pin.sym} 9120 -670 0 1 {name=l389 lab=steer5}
C {lab_pin.sym} 9120 -700 0 1 {name=l390 lab=vss}
T {sinks from v_fine when the bit is low} 9230 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 -550 0 0 {name=MNSL5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9080 -550 0 0 {name=l391 lab=fine5}
C {lab_pin.sym} 9120 -580 0 1 {name=l392 lab=dump}
C {lab_pin.sym} 9120 -520 0 1 {name=l393 lab=steer5}
C {lab_pin.sym} 9120 -550 0 1 {name=l394 lab=vss}
T {sinks from dump when the bit is high} 9230 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9100 -400 0 0 {name=MPV5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9080 -400 0 0 {name=l395 lab=fine5}
C {lab_pin.sym} 9120 -370 0 1 {name=l396 lab=fine5_b}
C {lab_pin.sym} 9120 -430 0 1 {name=l397 lab=vdd}
C {lab_pin.sym} 9120 -400 0 1 {name=l398 lab=vdd}
T {inverter} 9230 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9100 -250 0 0 {name=MNV5 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9080 -250 0 0 {name=l399 lab=fine5}
C {lab_pin.sym} 9120 -280 0 1 {name=l400 lab=fine5_b}
C {lab_pin.sym} 9120 -220 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 9120 -250 0 1 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 -1000 0 0 {name=MNU6 w=9.6u l=1u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 -1000 0 0 {name=l403 lab=dac_top}
C {lab_pin.sym} 10020 -1030 0 1 {name=l404 lab=sink6}
C {lab_pin.sym} 10020 -970 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 10020 -1000 0 1 {name=l406 lab=vss}
T {64 units} 10130 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 -850 0 0 {name=MNFC6 w=16u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 -850 0 0 {name=l407 lab=bias_ncas}
C {lab_pin.sym} 10020 -880 0 1 {name=l408 lab=steer6}
C {lab_pin.sym} 10020 -820 0 1 {name=l409 lab=sink6}
C {lab_pin.sym} 10020 -850 0 1 {name=l410 lab=vss}
T {cascode} 10130 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 -700 0 0 {name=MNSF6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 -700 0 0 {name=l411 lab=fine6_b}
C {lab_pin.sym} 10020 -730 0 1 {name=l412 lab=v_fine}
C {lab_pin.sym} 10020 -670 0 1 {name=l413 lab=steer6}
C {lab_pin.sym} 10020 -700 0 1 {name=l414 lab=vss}
T {sinks from v_fine when the bit is low, 0.5u per 32 units} 10130 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 -550 0 0 {name=MNSL6 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 -550 0 0 {name=l415 lab=fine6}
C {lab_pin.sym} 10020 -580 0 1 {name=l416 lab=dump}
C {lab_pin.sym} 10020 -520 0 1 {name=l417 lab=steer6}
C {lab_pin.sym} 10020 -550 0 1 {name=l418 lab=vss}
T {sinks from dump when the bit is high, 0.5u per 32 units} 10130 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10000 -400 0 0 {name=MPV6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9980 -400 0 0 {name=l419 lab=fine6}
C {lab_pin.sym} 10020 -370 0 1 {name=l420 lab=fine6_b}
C {lab_pin.sym} 10020 -430 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 10020 -400 0 1 {name=l422 lab=vdd}
T {inverter} 10130 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 -250 0 0 {name=MNV6 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 -250 0 0 {name=l423 lab=fine6}
C {lab_pin.sym} 10020 -280 0 1 {name=l424 lab=fine6_b}
C {lab_pin.sym} 10020 -220 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 10020 -250 0 1 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 10900 -1000 0 0 {name=MNU7 w=19.2u l=1u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10880 -1000 0 0 {name=l427 lab=dac_top}
C {lab_pin.sym} 10920 -1030 0 1 {name=l428 lab=sink7}
C {lab_pin.sym} 10920 -970 0 1 {name=l429 lab=vss}
C {lab_pin.sym} 10920 -1000 0 1 {name=l430 lab=vss}
T {128 units} 11030 -1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10900 -850 0 0 {name=MNFC7 w=32u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10880 -850 0 0 {name=l431 lab=bias_ncas}
C {lab_pin.sym} 10920 -880 0 1 {name=l432 lab=steer7}
C {lab_pin.sym} 10920 -820 0 1 {name=l433 lab=sink7}
C {lab_pin.sym} 10920 -850 0 1 {name=l434 lab=vss}
T {cascode} 11030 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10900 -700 0 0 {name=MNSF7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10880 -700 0 0 {name=l435 lab=fine7_b}
C {lab_pin.sym} 10920 -730 0 1 {name=l436 lab=v_fine}
C {lab_pin.sym} 10920 -670 0 1 {name=l437 lab=steer7}
C {lab_pin.sym} 10920 -700 0 1 {name=l438 lab=vss}
T {sinks from v_fine when the bit is low, 0.5u per 32 units} 11030 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10900 -550 0 0 {name=MNSL7 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10880 -550 0 0 {name=l439 lab=fine7}
C {lab_pin.sym} 10920 -580 0 1 {name=l440 lab=dump}
C {lab_pin.sym} 10920 -520 0 1 {name=l441 lab=steer7}
C {lab_pin.sym} 10920 -550 0 1 {name=l442 lab=vss}
T {sinks from dump when the bit is high, 0.5u per 32 units} 11030 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 10900 -400 0 0 {name=MPV7 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 10880 -400 0 0 {name=l443 lab=fine7}
C {lab_pin.sym} 10920 -370 0 1 {name=l444 lab=fine7_b}
C {lab_pin.sym} 10920 -430 0 1 {name=l445 lab=vdd}
C {lab_pin.sym} 10920 -400 0 1 {name=l446 lab=vdd}
T {inverter} 11030 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10900 -250 0 0 {name=MNV7 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 10880 -250 0 0 {name=l447 lab=fine7}
C {lab_pin.sym} 10920 -280 0 1 {name=l448 lab=fine7_b}
C {lab_pin.sym} 10920 -220 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 10920 -250 0 1 {name=l450 lab=vss}
C {capa.sym} 3700 950 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 920 0 1 {name=l451 lab=v_fine}
C {lab_pin.sym} 3700 980 0 1 {name=l452 lab=vss}
T {wire load} 3830 930 0 0 0.2 0.2 {}
C {capa.sym} 3700 1100 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 1070 0 1 {name=l453 lab=v_band}
C {lab_pin.sym} 3700 1130 0 1 {name=l454 lab=vss}
T {wire load} 3830 1080 0 0 0.2 0.2 {}

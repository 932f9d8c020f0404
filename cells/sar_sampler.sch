v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sar_sampler: bootstrapped NMOS sampling switch, run from vref} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=top}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=sample}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=vss}
T {input series resistor and its capacitor} -240 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -440 0 0 {name=R1 w=1e-6 l=30.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {8 kohm: bounds Vgs for a 50 ohm pin step} -170 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -470 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -200 -410 0 0 {name=l2 lab=vs}
C {sg13g2_pr/cap_cmim.sym} -200 -340 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
T {290 fF: takes the switch charge, vs stays near vin} -170 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -370 0 0 {name=l3 lab=vs}
C {lab_pin.sym} -200 -310 0 0 {name=l4 lab=vss}
T {stacked switch pair} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -440 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3u: off leakage into a top plate pulled to 0 V after the MSB move, track-edge stress; the 8k input resistor sets tracking} 70 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -470 0 1 {name=l5 lab=vs}
C {lab_pin.sym} 20 -440 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 60 -410 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 60 -440 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -340 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack halves hold leakage} 70 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -370 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 20 -340 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 60 -310 0 1 {name=l11 lab=top}
C {lab_pin.sym} 60 -340 0 1 {name=l12 lab=vss}
T {bootstrap capacitor and its charger} 300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 340 -340 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
T {940 fF: over 20x its load on the boosted nodes, well included} 370 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -370 0 0 {name=l13 lab=boost}
C {lab_pin.sym} 340 -310 0 0 {name=l14 lab=cbot}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -440 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {recharges C1 from vref over the hold, well on boost} 370 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -470 0 1 {name=l15 lab=vref}
C {lab_pin.sym} 320 -440 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 360 -410 0 1 {name=l17 lab=boost}
C {lab_pin.sym} 360 -440 0 1 {name=l18 lab=boost}
T {gate connection} 600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -440 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide: the gate follows boost down as cbot falls} 670 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -470 0 1 {name=l19 lab=boost}
C {lab_pin.sym} 620 -440 0 0 {name=l20 lab=gctl}
C {lab_pin.sym} 660 -410 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 660 -440 0 1 {name=l22 lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -340 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds gctl at cbot while tracking} 670 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -370 0 1 {name=l23 lab=gctl}
C {lab_pin.sym} 620 -340 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 660 -310 0 1 {name=l25 lab=cbot}
C {lab_pin.sym} 660 -340 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -240 0 0 {name=M7 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.6u: gctl falls in about 1 ns, so the gate draws its charge through M12 gently} 670 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -270 0 1 {name=l27 lab=gctl}
C {lab_pin.sym} 620 -240 0 0 {name=l28 lab=sample_rc}
C {lab_pin.sym} 660 -210 0 1 {name=l29 lab=cbot}
C {lab_pin.sym} 660 -240 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -140 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weaker than M6: gctl follows cbot until the gate falls; gctl follows the input, so the well is on vdda} 670 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -170 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 620 -140 0 0 {name=l32 lab=sample_rc}
C {lab_pin.sym} 660 -110 0 1 {name=l33 lab=gctl}
C {lab_pin.sym} 660 -140 0 1 {name=l34 lab=vdda}
T {gate discharge} 900 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -440 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, wide for a stiff casc node} 970 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -470 0 1 {name=l35 lab=gate}
C {lab_pin.sym} 920 -440 0 0 {name=l36 lab=vref}
C {lab_pin.sym} 960 -410 0 1 {name=l37 lab=casc}
C {lab_pin.sym} 960 -440 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -340 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {acts after M12 has taken vin off the gate} 970 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -370 0 1 {name=l39 lab=casc}
C {lab_pin.sym} 920 -340 0 0 {name=l40 lab=dis}
C {lab_pin.sym} 960 -310 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 960 -340 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -240 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds casc at vref while tracking} 970 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -270 0 1 {name=l43 lab=vref}
C {lab_pin.sym} 920 -240 0 0 {name=l44 lab=dis}
C {lab_pin.sym} 960 -210 0 1 {name=l45 lab=casc}
C {lab_pin.sym} 960 -240 0 1 {name=l46 lab=vref}
T {capacitor bottom plate} 1200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -440 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10u: cbot dips under 15 mV below vss while the gate charges and discharges} 1270 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -470 0 1 {name=l47 lab=cbot}
C {lab_pin.sym} 1220 -440 0 0 {name=l48 lab=hold}
C {lab_pin.sym} 1260 -410 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1260 -440 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -340 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off before hold pulls cbot down} 1270 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -370 0 1 {name=l51 lab=vs}
C {lab_pin.sym} 1220 -340 0 0 {name=l52 lab=sample_rc}
C {lab_pin.sym} 1260 -310 0 1 {name=l53 lab=cbot}
C {lab_pin.sym} 1260 -340 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -240 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes the upper half of the range; well on vdda, so a late vref never forward-biases it} 1270 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -270 0 1 {name=l55 lab=vs}
C {lab_pin.sym} 1220 -240 0 0 {name=l56 lab=track_b}
C {lab_pin.sym} 1260 -210 0 1 {name=l57 lab=upper}
C {lab_pin.sym} 1260 -240 0 1 {name=l58 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -140 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gated by boost: off while vref is absent, ties upper to cbot in hold} 1270 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -170 0 1 {name=l123 lab=upper}
C {lab_pin.sym} 1220 -140 0 0 {name=l124 lab=boost}
C {lab_pin.sym} 1260 -110 0 1 {name=l125 lab=cbot}
C {lab_pin.sym} 1260 -140 0 1 {name=l126 lab=vss}
T {sample edge shaping and phases} 1500 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -440 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {track_b drives M14} 1570 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -470 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 1520 -440 0 0 {name=l60 lab=sample_rc}
C {lab_pin.sym} 1560 -410 0 1 {name=l61 lab=track_b}
C {lab_pin.sym} 1560 -440 0 1 {name=l62 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -340 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -370 0 1 {name=l63 lab=track_b}
C {lab_pin.sym} 1520 -340 0 0 {name=l64 lab=sample_rc}
C {lab_pin.sym} 1560 -310 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1560 -340 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -240 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two stages delay hold past track_b} 1570 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -270 0 1 {name=l67 lab=vref}
C {lab_pin.sym} 1520 -240 0 0 {name=l68 lab=track_b}
C {lab_pin.sym} 1560 -210 0 1 {name=l69 lab=track_d}
C {lab_pin.sym} 1560 -240 0 1 {name=l70 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -140 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -170 0 1 {name=l71 lab=track_d}
C {lab_pin.sym} 1520 -140 0 0 {name=l72 lab=track_b}
C {lab_pin.sym} 1560 -110 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1560 -140 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -40 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives M12 and M21, M22} 1570 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -70 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 1520 -40 0 0 {name=l76 lab=track_d}
C {lab_pin.sym} 1560 -10 0 1 {name=l77 lab=hold}
C {lab_pin.sym} 1560 -40 0 1 {name=l78 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 60 0 0 {name=M20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow fall: M12 stays on until the gate is charged} 1570 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 30 0 1 {name=l79 lab=hold}
C {lab_pin.sym} 1520 60 0 0 {name=l80 lab=track_d}
C {lab_pin.sym} 1560 90 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1560 60 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 160 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hold delayed for the discharge} 1570 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 130 0 1 {name=l83 lab=vref}
C {lab_pin.sym} 1520 160 0 0 {name=l84 lab=hold}
C {lab_pin.sym} 1560 190 0 1 {name=l85 lab=track_e}
C {lab_pin.sym} 1560 160 0 1 {name=l86 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 260 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 230 0 1 {name=l87 lab=track_e}
C {lab_pin.sym} 1520 260 0 0 {name=l88 lab=hold}
C {lab_pin.sym} 1560 290 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1560 260 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 360 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dis rises after hold, falls with track_d} 1570 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 330 0 1 {name=l91 lab=vref}
C {lab_pin.sym} 1520 360 0 0 {name=l92 lab=track_e}
C {lab_pin.sym} 1560 390 0 1 {name=l93 lab=dis}
C {lab_pin.sym} 1560 360 0 1 {name=l94 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 460 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outruns M23 until track_e rises} 1570 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 430 0 1 {name=l95 lab=dis}
C {lab_pin.sym} 1520 460 0 0 {name=l96 lab=track_d}
C {lab_pin.sym} 1560 490 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1560 460 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 560 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeps dis low from track_d falling to track_e} 1570 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 530 0 1 {name=l99 lab=dis}
C {lab_pin.sym} 1520 560 0 0 {name=l100 lab=track_e}
C {lab_pin.sym} 1560 590 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1560 560 0 1 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 -440 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm with C2: 0.5 ns edges inside} 1830 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -470 0 0 {name=l103 lab=sample}
C {lab_pin.sym} 1800 -410 0 0 {name=l104 lab=sample_rc}
C {sg13g2_pr/cap_cmim.sym} 1800 -340 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
T {slows the edge so overlap kicks stay small} 1830 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -370 0 0 {name=l105 lab=sample_rc}
C {lab_pin.sym} 1800 -310 0 0 {name=l106 lab=vss}
T {edge loads: about 25 fF each keeps overlap kicks past the rails small} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 180 0 0 {name=C4 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {casc: M11 turn-off kick} 20 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 150 0 0 {name=l115 lab=casc}
C {lab_pin.sym} 40 210 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 180 0 0 {name=C5 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {track_e: kick from hold} 160 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 150 0 0 {name=l117 lab=track_e}
C {lab_pin.sym} 180 210 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 180 0 0 {name=C6 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {dis: kick from track_e} 300 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 0 {name=l119 lab=dis}
C {lab_pin.sym} 320 210 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 180 0 0 {name=C7 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {hold: kick from track_d} 440 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 150 0 0 {name=l121 lab=hold}
C {lab_pin.sym} 460 210 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=C8 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {gctl: slow fall, so M9 and M10 do not drain the gate} 580 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 150 0 0 {name=l127 lab=gctl}
C {lab_pin.sym} 600 210 0 0 {name=l128 lab=vss}

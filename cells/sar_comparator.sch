v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sar_comparator: double-tail comparator with SR latch} -640 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -640 -920 0 0 {name=p1 lab=inp}
C {ipin.sym} -640 -880 0 0 {name=p2 lab=inn}
C {ipin.sym} -640 -840 0 0 {name=p3 lab=clk}
C {opin.sym} -640 -800 0 0 {name=p4 lab=outp}
C {opin.sym} -640 -760 0 0 {name=p5 lab=outn}
C {iopin.sym} -640 -720 0 0 {name=p6 lab=vdd}
C {iopin.sym} -640 -680 0 0 {name=p7 lab=vss}

T {clock} -640 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -480 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u: lifts clkb fast, which ends the tail current at reset} -510 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} -540 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -540 -480 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -380 0 0 {name=MC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: pulls clkb down to start the tail} -510 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -540 -350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -540 -380 0 1 {name=l4 lab=vss}
N -540 -450 -540 -430 {lab=clkb}
N -540 -430 -540 -410 {lab=clkb}
N -540 -430 -500 -430 {lab=clkb}
C {lab_pin.sym} -500 -430 0 1 {name=l5 lab=clkb}
N -580 -480 -580 -430 {lab=clk}
N -580 -430 -580 -380 {lab=clk}
N -580 -430 -620 -430 {lab=clk}
C {lab_pin.sym} -620 -430 0 0 {name=l6 lab=clk}

T {preamplifier} -200 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u long: limits the tail current, so the outputs integrate over a long window} 150 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -510 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 80 -480 0 0 {name=l8 lab=clkb}
C {lab_pin.sym} 120 -480 0 1 {name=l9 lab=vdd}
N 120 -450 120 -430 {lab=t1}
N 120 -430 120 -410 {lab=t1}
C {lab_pin.sym} 120 -430 0 1 {name=l10 lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -380 0 0 {name=MH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the tail once lp has fallen} 150 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -380 0 0 {name=l11 lab=lpb}
C {lab_pin.sym} 120 -380 0 1 {name=l12 lab=vdd}
N 120 -350 120 -330 {lab=t2}
N 120 -330 120 -310 {lab=t2}
C {lab_pin.sym} 120 -330 0 1 {name=l13 lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -280 0 0 {name=MH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the tail once ln has fallen} 150 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -280 0 0 {name=l14 lab=lnb}
C {lab_pin.sym} 120 -280 0 1 {name=l15 lab=vdd}
N 120 -250 120 -225 {lab=tail}
N 120 -225 120 -200 {lab=tail}
C {lab_pin.sym} 120 -225 0 1 {name=l16 lab=tail}
N 60 -200 120 -200 {lab=tail}
N 120 -200 180 -200 {lab=tail}
N 60 -200 60 -150 {lab=tail}
N 180 -200 180 -150 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -120 0 0 {name=M1 l=1u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {24u/1u in 8 fingers: 24 um2 sets the offset shift, wide for gm/Id} -360 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -120 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 60 -120 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 1 {name=M2 l=1u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1} 240 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -120 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 180 -120 0 0 {name=l20 lab=vdd}
N 60 -90 60 -60 {lab=din}
N 60 -60 60 -30 {lab=din}
N -40 -60 60 -60 {lab=din}
N -40 -60 -40 -30 {lab=din}
C {lab_pin.sym} -40 -60 0 0 {name=l21 lab=din}
N 180 -90 180 -60 {lab=dip}
N 180 -60 180 -30 {lab=dip}
N 180 -60 280 -60 {lab=dip}
N 280 -60 280 -30 {lab=dip}
C {lab_pin.sym} 280 -60 0 1 {name=l22 lab=dip}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u: small reset switch, little clock kick on din} -360 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 0 0 0 {name=l23 lab=clkb}
C {lab_pin.sym} 60 0 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 60 30 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to MR1} 240 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 0 0 1 {name=l26 lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 180 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -40 0 2 0 {name=CD1 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
T {50 fF: sets the preamplifier noise and gain, TopMetal1 (PLUS) on vss as a shield} -360 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 30 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 0 2 0 {name=CD2 model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l30 lab=vss}

T {regenerative latch} 500 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -480 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -510 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 500 -480 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 540 -480 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 540 -450 0 1 {name=l34 lab=lp}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -340 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MS1 to MS4, 0.5u: precharge lp, ln, x1, x2 to vdd while clk is low} 500 -620 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 500 -340 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 540 -340 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 540 -310 0 1 {name=l38 lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -480 0 0 {name=MP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 -480 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MP1, MP2, MN1, MN2: 0.3u long against dL mismatch} 620 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -380 0 1 {name=l41 lab=vss}
N 720 -450 720 -430 {lab=lp}
N 720 -430 720 -410 {lab=lp}
C {lab_pin.sym} 720 -430 0 1 {name=l42 lab=lp}
N 680 -480 680 -430 {lab=ln}
N 680 -430 680 -380 {lab=ln}
C {lab_pin.sym} 680 -430 0 0 {name=l43 lab=ln}
N 720 -350 720 -320 {lab=x1}
N 720 -320 720 -290 {lab=x1}
C {lab_pin.sym} 720 -320 0 1 {name=l44 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=MI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MI1, MI2, 2u/0.5u: 1 um2 against the latch input offset} 620 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -260 0 0 {name=l45 lab=dip}
C {lab_pin.sym} 720 -260 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -480 0 1 {name=MP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -510 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 840 -480 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -380 0 1 {name=MN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -380 0 0 {name=l49 lab=vss}
N 840 -450 840 -430 {lab=ln}
N 840 -430 840 -410 {lab=ln}
C {lab_pin.sym} 840 -430 0 0 {name=l50 lab=ln}
N 880 -480 880 -430 {lab=lp}
N 880 -430 880 -380 {lab=lp}
C {lab_pin.sym} 880 -430 0 1 {name=l51 lab=lp}
N 840 -350 840 -320 {lab=x2}
N 840 -320 840 -290 {lab=x2}
C {lab_pin.sym} 840 -320 0 0 {name=l52 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -260 0 1 {name=MI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -260 0 1 {name=l53 lab=din}
C {lab_pin.sym} 840 -260 0 0 {name=l54 lab=vss}
N 720 -230 720 -200 {lab=ltail}
N 840 -230 840 -200 {lab=ltail}
N 720 -200 780 -200 {lab=ltail}
N 780 -200 840 -200 {lab=ltail}
N 780 -200 780 -175 {lab=ltail}
N 780 -175 780 -150 {lab=ltail}
C {lab_pin.sym} 780 -175 0 1 {name=l55 lab=ltail}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -120 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u: latch tail, fires the latch as clk rises} 810 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -120 0 0 {name=l56 lab=clk}
C {lab_pin.sym} 780 -120 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 780 -90 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -480 0 1 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -510 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 -480 0 1 {name=l60 lab=clk}
C {lab_pin.sym} 1020 -480 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 -450 0 0 {name=l62 lab=ln}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -340 0 1 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1060 -340 0 1 {name=l64 lab=clk}
C {lab_pin.sym} 1020 -340 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 -310 0 0 {name=l66 lab=x2}

T {buffers} 1200 -580 0 0 0.3 0.3 {}
T {MB1/MB2 and MB5/MB6, 0.3u/0.15u: a light load on lp and ln, which isolates the latch from the SR state} 1200 -620 0 0 0.2 0.2 {}
T {MB3/MB4 and MB7/MB8, 0.5u/0.3u: drive the SR latch} 1200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -480 0 0 {name=MB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -510 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 -480 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -380 0 0 {name=MB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1320 -380 0 1 {name=l70 lab=vss}
N 1280 -480 1280 -430 {lab=lp}
N 1280 -430 1280 -380 {lab=lp}
N 1280 -430 1240 -430 {lab=lp}
C {lab_pin.sym} 1240 -430 0 0 {name=l71 lab=lp}
N 1320 -450 1320 -430 {lab=lpb}
N 1320 -430 1320 -410 {lab=lpb}
N 1320 -430 1380 -430 {lab=lpb}
N 1380 -430 1440 -430 {lab=lpb}
C {lab_pin.sym} 1380 -430 0 1 {name=l72 lab=lpb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -480 0 0 {name=MB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -510 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 -480 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -380 0 0 {name=MB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -350 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1480 -380 0 1 {name=l76 lab=vss}
N 1440 -480 1440 -430 {lab=lpb}
N 1440 -430 1440 -380 {lab=lpb}
N 1480 -450 1480 -430 {lab=lpd}
N 1480 -430 1480 -410 {lab=lpd}
N 1480 -430 1520 -430 {lab=lpd}
C {lab_pin.sym} 1520 -430 0 1 {name=l77 lab=lpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=MB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1320 -260 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=MB6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 1320 -160 0 1 {name=l81 lab=vss}
N 1280 -260 1280 -210 {lab=ln}
N 1280 -210 1280 -160 {lab=ln}
N 1280 -210 1240 -210 {lab=ln}
C {lab_pin.sym} 1240 -210 0 0 {name=l82 lab=ln}
N 1320 -230 1320 -210 {lab=lnb}
N 1320 -210 1320 -190 {lab=lnb}
N 1320 -210 1380 -210 {lab=lnb}
N 1380 -210 1440 -210 {lab=lnb}
C {lab_pin.sym} 1380 -210 0 1 {name=l83 lab=lnb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -260 0 0 {name=MB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -290 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1480 -260 0 1 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -160 0 0 {name=MB8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -130 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1480 -160 0 1 {name=l87 lab=vss}
N 1440 -260 1440 -210 {lab=lnb}
N 1440 -210 1440 -160 {lab=lnb}
N 1480 -230 1480 -210 {lab=lnd}
N 1480 -210 1480 -190 {lab=lnd}
N 1480 -210 1520 -210 {lab=lnd}
C {lab_pin.sym} 1520 -210 0 1 {name=l88 lab=lnd}

T {SR latch} 1700 -580 0 0 0.3 0.3 {}
T {MSR1 to MSR8, 0.5u: NAND pair, drives the controller's input cell} 1700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -480 0 0 {name=MSR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -510 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1740 -480 0 0 {name=l90 lab=lpd}
C {lab_pin.sym} 1780 -480 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -480 0 0 {name=MSR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -510 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1920 -480 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1960 -480 0 1 {name=l94 lab=vdd}
N 1780 -450 1780 -420 {lab=outp}
N 1960 -450 1960 -420 {lab=outp}
N 1780 -420 1840 -420 {lab=outp}
N 1840 -420 1960 -420 {lab=outp}
N 1840 -420 1840 -390 {lab=outp}
C {lab_pin.sym} 1960 -420 0 1 {name=l95 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -360 0 0 {name=MSR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -360 0 0 {name=l96 lab=lpd}
C {lab_pin.sym} 1840 -360 0 1 {name=l97 lab=vss}
N 1840 -330 1840 -310 {lab=sp}
N 1840 -310 1840 -290 {lab=sp}
C {lab_pin.sym} 1840 -310 0 1 {name=l98 lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -260 0 0 {name=MSR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -260 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 1840 -260 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 1840 -230 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -120 0 0 {name=MSR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1740 -120 0 0 {name=l103 lab=lnd}
C {lab_pin.sym} 1780 -120 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -120 0 0 {name=MSR6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -150 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1920 -120 0 0 {name=l106 lab=outp}
C {lab_pin.sym} 1960 -120 0 1 {name=l107 lab=vdd}
N 1780 -90 1780 -60 {lab=outn}
N 1960 -90 1960 -60 {lab=outn}
N 1780 -60 1840 -60 {lab=outn}
N 1840 -60 1960 -60 {lab=outn}
N 1840 -60 1840 -30 {lab=outn}
C {lab_pin.sym} 1960 -60 0 1 {name=l108 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MSR7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l109 lab=lnd}
C {lab_pin.sym} 1840 0 0 1 {name=l110 lab=vss}
N 1840 30 1840 50 {lab=sn}
N 1840 50 1840 70 {lab=sn}
C {lab_pin.sym} 1840 50 0 1 {name=l111 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 100 0 0 {name=MSR8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 100 0 0 {name=l112 lab=outp}
C {lab_pin.sym} 1840 100 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1840 130 0 1 {name=l114 lab=vss}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=\{2*wn\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vref}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 0 0 0 {name=p2 lab=out}
C {iopin.sym} 200 -50 0 0 {name=p3 lab=vref}
C {iopin.sym} 200 50 0 0 {name=p4 lab=vss}
T {2 wn: restores vref while tracking, not sized for speed} 40 -120 0 0 0.2 0.2 {}
T {wn: pulls the group to ground, sized per weight in sar_core} 40 80 0 0 0.2 0.2 {}

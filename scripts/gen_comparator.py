#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_comparator.py: types out the sar_comparator schematic
# ----------------------------------------------------------------------------
"""Write cells/sar_comparator.sch from the device table below.

Each device gets a label on every pin and its sizing reason as a text
beside it, so the schematic netlists exactly as the table reads.
"""
from pathlib import Path

N='sg13g2_pr/sg13_lv_nmos.sym'; P='sg13g2_pr/sg13_lv_pmos.sym'
dev = [
 # name, sym, d, g, s, b, w, l, ng, note
 ('MC1',P,'clkb','clk','vdd','vdd','1u','0.13u',1,'clock inverter'),
 ('MC2',N,'clkb','clk','vss','vss','0.5u','0.13u',1,'clock inverter'),
 ('MT',P,'t1','clkb','vdd','vdd','1u','2u',1,'long tail limits preamp current'),
 ('MH1',P,'t2','lpb','t1','vdd','1u','0.13u',1,'cuts tail once latch decides'),
 ('MH2',P,'tail','lnb','t2','vdd','1u','0.13u',1,'cuts tail once latch decides'),
 ('M1',P,'din','inp','tail','vdd','24u','1u',8,'24 um2 for offset shift, wide for gm/Id'),
 ('M2',P,'dip','inn','tail','vdd','24u','1u',8,'24 um2 for offset shift, wide for gm/Id'),
 ('MR1',N,'din','clkb','vss','vss','0.3u','0.13u',1,'small reset switch, low clock kick'),
 ('MR2',N,'dip','clkb','vss','vss','0.3u','0.13u',1,'small reset switch, low clock kick'),
 ('MT2',N,'ltail','clk','vss','vss','2u','0.13u',1,'latch tail'),
 ('MI1',N,'x1','dip','ltail','vss','2u','0.5u',1,'latch input, 1 um2 for latch offset'),
 ('MI2',N,'x2','din','ltail','vss','2u','0.5u',1,'latch input, 1 um2 for latch offset'),
 ('MN1',N,'lp','ln','x1','vss','1u','0.3u',1,'long L against dL mismatch'),
 ('MN2',N,'ln','lp','x2','vss','1u','0.3u',1,'long L against dL mismatch'),
 ('MP1',P,'lp','ln','vdd','vdd','1u','0.3u',1,'long L against dL mismatch'),
 ('MP2',P,'ln','lp','vdd','vdd','1u','0.3u',1,'long L against dL mismatch'),
 ('MS1',P,'lp','clk','vdd','vdd','0.5u','0.13u',1,'latch reset'),
 ('MS2',P,'ln','clk','vdd','vdd','0.5u','0.13u',1,'latch reset'),
 ('MS3',P,'x1','clk','vdd','vdd','0.5u','0.13u',1,'latch reset'),
 ('MS4',P,'x2','clk','vdd','vdd','0.5u','0.13u',1,'latch reset'),
 ('MB1',P,'lpb','lp','vdd','vdd','0.3u','0.13u',1,'isolates latch from SR state'),
 ('MB2',N,'lpb','lp','vss','vss','0.15u','0.13u',1,'isolates latch from SR state'),
 ('MB3',P,'lpd','lpb','vdd','vdd','0.5u','0.13u',1,'buffer'),
 ('MB4',N,'lpd','lpb','vss','vss','0.3u','0.13u',1,'buffer'),
 ('MB5',P,'lnb','ln','vdd','vdd','0.3u','0.13u',1,'isolates latch from SR state'),
 ('MB6',N,'lnb','ln','vss','vss','0.15u','0.13u',1,'isolates latch from SR state'),
 ('MB7',P,'lnd','lnb','vdd','vdd','0.5u','0.13u',1,'buffer'),
 ('MB8',N,'lnd','lnb','vss','vss','0.3u','0.13u',1,'buffer'),
 ('MSR1',P,'outp','lpd','vdd','vdd','0.5u','0.13u',1,'NAND SR latch'),
 ('MSR2',P,'outp','outn','vdd','vdd','0.5u','0.13u',1,'NAND SR latch'),
 ('MSR3',N,'outp','lpd','sp','vss','0.5u','0.13u',1,'NAND SR latch'),
 ('MSR4',N,'sp','outn','vss','vss','0.5u','0.13u',1,'NAND SR latch'),
 ('MSR5',P,'outn','lnd','vdd','vdd','0.5u','0.13u',1,'NAND SR latch'),
 ('MSR6',P,'outn','outp','vdd','vdd','0.5u','0.13u',1,'NAND SR latch'),
 ('MSR7',N,'outn','lnd','sn','vss','0.5u','0.13u',1,'NAND SR latch'),
 ('MSR8',N,'sn','outp','vss','vss','0.5u','0.13u',1,'NAND SR latch'),
]
caps = [ # name, sym, plus, minus, attrs, note
 ('CD1','cap_cmim','din','vss','model=cap_cmim w=5.7e-6 l=5.7e-6 m=1','50 fF sets preamp noise and gain'),
 ('CD2','cap_cmim','dip','vss','model=cap_cmim w=5.7e-6 l=5.7e-6 m=1','50 fF sets preamp noise and gain'),
 ('CW1','cap_cpara','dip','vss','model=cparasitic C=3f','wire'),
 ('CW2','cap_cpara','din','vss','model=cparasitic C=3f','wire'),
 ('CW3','cap_cpara','tail','vss','model=cparasitic C=3f','wire'),
 ('CW4','cap_cpara','lp','vss','model=cparasitic C=2f','wire'),
 ('CW5','cap_cpara','ln','vss','model=cparasitic C=2f','wire'),
 ('CW6','cap_cpara','x1','vss','model=cparasitic C=1f','wire'),
 ('CW7','cap_cpara','x2','vss','model=cparasitic C=1f','wire'),
 ('CW8','cap_cpara','clkb','vss','model=cparasitic C=3f','wire'),
 ('CW9','cap_cpara','outp','vss','model=cparasitic C=3f','wire'),
 ('CW10','cap_cpara','outn','vss','model=cparasitic C=3f','wire'),
]
out = ['v {xschem version=3.4.8RC file_version=1.3}','G {}','K {}','V {}','S {}','E {}']
pins = [('ipin','inp'),('ipin','inn'),('ipin','clk'),('opin','outp'),('opin','outn'),('iopin','vdd'),('iopin','vss')]
for i,(k,lab) in enumerate(pins):
    out.append(f'C {{{k}.sym}} -400 {-300+40*i} 0 0 {{name=p{i+1} lab={lab}}}')
n=0
def lab(x,y,net,flip):
    global n; n+=1
    out.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{n} lab={net}}}')
for i,(nm,sym,d,g,s,b,w,l,ng,note) in enumerate(dev):
    x = (i%6)*260; y = (i//6)*200
    out.append(f'C {{{sym}}} {x} {y} 0 0 {{name={nm} l={l} w={w} ng={ng} m=1 model={"sg13_lv_nmos" if sym==N else "sg13_lv_pmos"} spiceprefix=X}}')
    top,bot=(d,s) if sym==N else (s,d)
    lab(x+20,y-30,top,1); lab(x-20,y,g,0); lab(x+20,y+30,bot,1); lab(x+20,y,b,1)
    out.append(f'T {{{note}}} {x-20} {y+45} 0 0 0.15 0.15 {{}}')
for i,(nm,sym,a,b,attrs,note) in enumerate(caps):
    x = i*120; y = 1400
    extra = ' spiceprefix=X' 
    out.append(f'C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={nm} {attrs}{extra}}}')
    lab(x,y-30,a,1); lab(x,y+30,b,1)
    out.append(f'T {{{note}}} {x-10} {y+45} 0 0 0.15 0.15 {{}}')
out.insert(6, 'T {sar_comparator: generated by scripts/gen_comparator.py; edit the table there, not this file} -400 -400 0 0 0.4 0.4 {}')
(Path(__file__).resolve().parent.parent / 'cells' / 'sar_comparator.sch').write_text('\n'.join(out) + '\n')

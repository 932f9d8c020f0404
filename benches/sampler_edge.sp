* sampler edge bench: power-up, late vref, DC conversions and a 50 ohm step
* ----------------------------------------------------------------------------
* sampler_edge.sp: sampler stress over its edge cases
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/cells/sar_array.spice
.include $ROOT/build/cells/sar_driver.spice

* conversion starts (sample rising at the vddd level)
.param sa = 5u
.param sb = 15u
.param sc = 25u
.param sd = 35u
.param tc = 625n
.param ttrack = 3.125u

* ---------------------------------------------------------------- supplies
* vref is held at 0 V for 5 us after vdda and vddd are up, and arrives while
* the first conversion tracks, so its bootstrap capacitors start empty.
vdda   vdda   0 pwl(0 0 1u {vdd})
vddd   vddd   0 pwl(0 0 1u {vdd})
vrsrc  vrsrc  0 pwl(0 0 6u 0 7u {vref})
rrsrc  vrsrc  vrb   10
cboard vrb    vrc   100n
rboard vrc    0     0.1
lbond  vrb    vrl   2n
rbond  vrl    vref  1
xcdec  vref   0     cap_cmim w=115e-6 l=115e-6 m=1
vsensep vref vrefp 0
vsensen vref vrefn 0

* ---------------------------------------------------------------- sample clock
vsmp  smpraw 0 pulse(0 {vdd} {sa} 2n 2n {ttrack - 2n} 10u)
rsmp  smpraw smpin 50
xbsmp clock smpin vddd 0 sg13g2_buf_2
xshift smp clock vref 0 sg13g2_buf_2

* ---------------------------------------------------------------- inputs
* A: p 0 V, n 1 V.  B: p 1 V, n 0 V.  C: a 50 ohm step from A's levels to
* B's levels 1 us into tracking.  D: as A.  Levels change mid-hold.
vsrcp srcp 0 pwl(0 0  {sb - 0.1u} 0  {sb - 0.09u} 1  {sc - 0.1u} 1  {sc - 0.09u} 0  {sc + 1u} 0
+                {sc + 1.001u} 1  {sd - 0.1u} 1  {sd - 0.09u} 0)
vsrcn srcn 0 pwl(0 1  {sb - 0.1u} 1  {sb - 0.09u} 0  {sc - 0.1u} 0  {sc - 0.09u} 1  {sc + 1u} 1
+                {sc + 1.001u} 0  {sd - 0.1u} 0  {sd - 0.09u} 1)
rsrcp srcp pinp 1k
rsrcn srcn pinn 1k

* 50 ohm source of conversion C, connected from before the step to mid-hold
vc50 c50 0 pwl(0 0  {sc + 0.5u} 0  {sc + 0.51u} 1  {sd - 1u} 1  {sd - 0.99u} 0)
sstp pinp stpr c50 0 sw50
sstn pinn stnr c50 0 sw50
rstp stpr srcp 49
rstn stnr srcn 49
.model sw50 sw vt=0.5 vh=0 ron=1 roff=1e12

* ---------------------------------------------------------------- samplers and arrays
xsp pinp topp smp vrefp vdda 0 sar_sampler
xsn pinn topn smp vrefn vdda 0 sar_sampler

* ---------------------------------------------------------------- boost wells
* Magic extracts no well capacitance, so the boost n-well that the layout
* script measured hangs on each boosted node as the kit's well junction.
.include $ROOT/build/layout/sar_sampler_well.spice
xwellp xsp.boost 0 ddnwpsub ab={boost_well_area * 1p} pb={boost_well_perimeter * 1u}
xwelln xsn.boost 0 ddnwpsub ab={boost_well_area * 1p} pb={boost_well_perimeter * 1u}
xap bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 topp vref 0 sar_array
xan bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 topn vref 0 sar_array
xcwp topp 0 cparasitic C=250f
xcwn topn 0 cparasitic C=250f

* ---------------------------------------------------------------- bottom-plate drivers
* The higher side moves every group to ground, the MSB at the start of cycle 6,
* and all plates return to vref as the next conversion starts.
vdp8 dp8 0 pwl(0 0
+ {sb + 6 * tc} 0 {sb + 6 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 6 * tc} 0 {sc + 6 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp7 dp7 0 pwl(0 0
+ {sb + 7 * tc} 0 {sb + 7 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 7 * tc} 0 {sc + 7 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp6 dp6 0 pwl(0 0
+ {sb + 8 * tc} 0 {sb + 8 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 8 * tc} 0 {sc + 8 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp5 dp5 0 pwl(0 0
+ {sb + 9 * tc} 0 {sb + 9 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 9 * tc} 0 {sc + 9 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp4 dp4 0 pwl(0 0
+ {sb + 10 * tc} 0 {sb + 10 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 10 * tc} 0 {sc + 10 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp3 dp3 0 pwl(0 0
+ {sb + 11 * tc} 0 {sb + 11 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 11 * tc} 0 {sc + 11 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp2 dp2 0 pwl(0 0
+ {sb + 12 * tc} 0 {sb + 12 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 12 * tc} 0 {sc + 12 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp1 dp1 0 pwl(0 0
+ {sb + 13 * tc} 0 {sb + 13 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 13 * tc} 0 {sc + 13 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdp0 dp0 0 pwl(0 0
+ {sb + 14 * tc} 0 {sb + 14 * tc + 2n} {vdd} {sb + 10u} {vdd} {sb + 10u + 2n} 0
+ {sc + 14 * tc} 0 {sc + 14 * tc + 2n} {vdd} {sc + 10u} {vdd} {sc + 10u + 2n} 0)
vdn8 dn8 0 pwl(0 0
+ {sa + 6 * tc} 0 {sa + 6 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 6 * tc} 0 {sd + 6 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn7 dn7 0 pwl(0 0
+ {sa + 7 * tc} 0 {sa + 7 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 7 * tc} 0 {sd + 7 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn6 dn6 0 pwl(0 0
+ {sa + 8 * tc} 0 {sa + 8 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 8 * tc} 0 {sd + 8 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn5 dn5 0 pwl(0 0
+ {sa + 9 * tc} 0 {sa + 9 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 9 * tc} 0 {sd + 9 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn4 dn4 0 pwl(0 0
+ {sa + 10 * tc} 0 {sa + 10 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 10 * tc} 0 {sd + 10 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn3 dn3 0 pwl(0 0
+ {sa + 11 * tc} 0 {sa + 11 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 11 * tc} 0 {sd + 11 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn2 dn2 0 pwl(0 0
+ {sa + 12 * tc} 0 {sa + 12 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 12 * tc} 0 {sd + 12 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn1 dn1 0 pwl(0 0
+ {sa + 13 * tc} 0 {sa + 13 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 13 * tc} 0 {sd + 13 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)
vdn0 dn0 0 pwl(0 0
+ {sa + 14 * tc} 0 {sa + 14 * tc + 2n} {vdd} {sa + 10u} {vdd} {sa + 10u + 2n} 0
+ {sd + 14 * tc} 0 {sd + 14 * tc + 2n} {vdd} {sd + 10u} {vdd} {sd + 10u + 2n} 0)

xbp8 ip8 dp8 vddd 0 sg13g2_buf_2
xbp7 ip7 dp7 vddd 0 sg13g2_buf_2
xbp6 ip6 dp6 vddd 0 sg13g2_buf_2
xbp5 ip5 dp5 vddd 0 sg13g2_buf_2
xbp4 ip4 dp4 vddd 0 sg13g2_buf_2
xbp3 ip3 dp3 vddd 0 sg13g2_buf_2
xbp2 ip2 dp2 vddd 0 sg13g2_buf_2
xbp1 ip1 dp1 vddd 0 sg13g2_buf_2
xbp0 ip0 dp0 vddd 0 sg13g2_buf_2
xbn8 in8 dn8 vddd 0 sg13g2_buf_2
xbn7 in7 dn7 vddd 0 sg13g2_buf_2
xbn6 in6 dn6 vddd 0 sg13g2_buf_2
xbn5 in5 dn5 vddd 0 sg13g2_buf_2
xbn4 in4 dn4 vddd 0 sg13g2_buf_2
xbn3 in3 dn3 vddd 0 sg13g2_buf_2
xbn2 in2 dn2 vddd 0 sg13g2_buf_2
xbn1 in1 dn1 vddd 0 sg13g2_buf_2
xbn0 in0 dn0 vddd 0 sg13g2_buf_2

xdp8 ip8 bp8 vref 0 sar_driver wn=1.0u
xdp7 ip7 bp7 vref 0 sar_driver wn=0.5u
xdp6 ip6 bp6 vref 0 sar_driver wn=0.3u
xdp5 ip5 bp5 vref 0 sar_driver wn=0.15u
xdp4 ip4 bp4 vref 0 sar_driver wn=0.15u
xdp3 ip3 bp3 vref 0 sar_driver wn=0.15u
xdp2 ip2 bp2 vref 0 sar_driver wn=0.15u
xdp1 ip1 bp1 vref 0 sar_driver wn=0.15u
xdp0 ip0 bp0 vref 0 sar_driver wn=0.15u
xdn8 in8 bn8 vref 0 sar_driver wn=1.0u
xdn7 in7 bn7 vref 0 sar_driver wn=0.5u
xdn6 in6 bn6 vref 0 sar_driver wn=0.3u
xdn5 in5 bn5 vref 0 sar_driver wn=0.15u
xdn4 in4 bn4 vref 0 sar_driver wn=0.15u
xdn3 in3 bn3 vref 0 sar_driver wn=0.15u
xdn2 in2 bn2 vref 0 sar_driver wn=0.15u
xdn1 in1 bn1 vref 0 sar_driver wn=0.15u
xdn0 in0 bn0 vref 0 sar_driver wn=0.15u

* ---------------------------------------------------------------- run
.control
set num_threads=1
shell rm -f sampler_nodes.txt
save v(clock) v(smp) v(vref) v(vdda) i(vsensep) i(vsensen) v(pinp) v(pinn) v(topp) v(topn)
+ v(xsp.vs) v(xsp.upper) v(xsp.mid) v(xsp.gate) v(xsp.boost) v(xsp.cbot) v(xsp.gctl) v(xsp.casc)
+ v(xsp.sample_rc) v(xsp.track_b) v(xsp.track_d) v(xsp.hold) v(xsp.track_e) v(xsp.dis)
+ v(xsn.vs) v(xsn.upper) v(xsn.mid) v(xsn.gate) v(xsn.boost) v(xsn.cbot) v(xsn.gctl) v(xsn.casc)
+ v(xsn.sample_rc) v(xsn.track_b) v(xsn.track_d) v(xsn.hold) v(xsn.track_e) v(xsn.dis)
tran 1n 45u 0 10n

let clock = v(clock)
let sample = v(smp)
let vref = v(vref)
let vdda = v(vdda)
let vss = v(smp) - v(smp)
let vref_pin_p = i(vsensep)
let vref_pin_n = i(vsensen)
let vin_p = v(pinp)
let vin_n = v(pinn)
let top_p = v(topp)
let top_n = v(topn)
let vs_p = v(xsp.vs)
let vs_n = v(xsn.vs)
let upper_p = v(xsp.upper)
let upper_n = v(xsn.upper)
let mid_p = v(xsp.mid)
let mid_n = v(xsn.mid)
let gate_p = v(xsp.gate)
let gate_n = v(xsn.gate)
let boost_p = v(xsp.boost)
let boost_n = v(xsn.boost)
let cbot_p = v(xsp.cbot)
let cbot_n = v(xsn.cbot)
let gctl_p = v(xsp.gctl)
let gctl_n = v(xsn.gctl)
let casc_p = v(xsp.casc)
let casc_n = v(xsn.casc)
let sample_rc_p = v(xsp.sample_rc)
let sample_rc_n = v(xsn.sample_rc)
let track_b_p = v(xsp.track_b)
let track_b_n = v(xsn.track_b)
let track_d_p = v(xsp.track_d)
let track_d_n = v(xsn.track_d)
let hold_p = v(xsp.hold)
let hold_n = v(xsn.hold)
let track_e_p = v(xsp.track_e)
let track_e_n = v(xsn.track_e)
let dis_p = v(xsp.dis)
let dis_n = v(xsn.dis)

set wr_singlescale
set wr_vecnames
wrdata sampler_nodes.txt clock sample vref vdda vss vref_pin_p vref_pin_n vin_p vin_n top_p top_n
+ vs_p vs_n upper_p upper_n mid_p mid_n gate_p gate_n boost_p boost_n cbot_p cbot_n gctl_p gctl_n casc_p casc_n
+ sample_rc_p sample_rc_n track_b_p track_b_n track_d_p track_d_n hold_p hold_n
+ track_e_p track_e_n dis_p dis_n
echo "sampler: wrote sampler_nodes.txt"
.endc

.end

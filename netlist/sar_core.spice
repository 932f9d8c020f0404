* ----------------------------------------------------------------------------
* sar_core.spice: analog core of the devmono SAR ADC
* ----------------------------------------------------------------------------
* Hand-written.  Pin order matches the cells' symbols.

.subckt sar_core vinp vinn vref vdda vssa sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ outp outn

* ---------------------------------------------------------------- samplers
* The samplers run from vref, so sample is shifted down from the vddd level
* by a kit cell on vref beside them.
xshift_sample sample_ref sample vref vssa sg13g2_buf_2
xsample_p vinp top_p sample_ref vref vdda vssa sar_sampler
xsample_n vinn top_n sample_ref vref vdda vssa sar_sampler

* ---------------------------------------------------------------- arrays
xarray_p botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 top_p vref vssa sar_array
xarray_n botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 top_n vref vssa sar_array

* ---------------------------------------------------------------- bottom-plate drivers
* Each NMOS pulls its group from vref to ground inside the 35 ns time constant
* at ss_cold, about 2 pF seen by the MSB group.
xdrive_p8 dp8 botp8 vref vssa sar_driver wn=1.0u
xdrive_p7 dp7 botp7 vref vssa sar_driver wn=0.5u
xdrive_p6 dp6 botp6 vref vssa sar_driver wn=0.3u
xdrive_p5 dp5 botp5 vref vssa sar_driver wn=0.15u
xdrive_p4 dp4 botp4 vref vssa sar_driver wn=0.15u
xdrive_p3 dp3 botp3 vref vssa sar_driver wn=0.15u
xdrive_p2 dp2 botp2 vref vssa sar_driver wn=0.15u
xdrive_p1 dp1 botp1 vref vssa sar_driver wn=0.15u
xdrive_p0 dp0 botp0 vref vssa sar_driver wn=0.15u
xdrive_n8 dn8 botn8 vref vssa sar_driver wn=1.0u
xdrive_n7 dn7 botn7 vref vssa sar_driver wn=0.5u
xdrive_n6 dn6 botn6 vref vssa sar_driver wn=0.3u
xdrive_n5 dn5 botn5 vref vssa sar_driver wn=0.15u
xdrive_n4 dn4 botn4 vref vssa sar_driver wn=0.15u
xdrive_n3 dn3 botn3 vref vssa sar_driver wn=0.15u
xdrive_n2 dn2 botn2 vref vssa sar_driver wn=0.15u
xdrive_n1 dn1 botn1 vref vssa sar_driver wn=0.15u
xdrive_n0 dn0 botn0 vref vssa sar_driver wn=0.15u

* ---------------------------------------------------------------- comparator
xcomp top_p top_n comp_clk outp outn vdda vssa sar_comparator

* ---------------------------------------------------------------- vref decoupling
* 20 pF on chip carries the MSB move's charge while the bond wire lags.
xcref0 vref vssa cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcref1 vref vssa cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcref2 vref vssa cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcref3 vref vssa cap_cmim w=57.7e-6 l=57.7e-6 m=1

.ends sar_core

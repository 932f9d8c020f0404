model sampler_sine: sar_core samplers on a coherent sine near Nyquist
* ----------------------------------------------------------------------------
* sampler_sine.sp: held values of a coherent sine for the model
* ----------------------------------------------------------------------------
* The converter's own timing: 100 kS/s, 3.125 us of tracking, and a sine of
* 43.75 kHz, 7 cycles over the 16 kept samples.  model/sampler_runs.py sets the
* period line below and drops the first of the 17 samples, which is taken while
* the bootstrap capacitors charge for the first time.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlist/sar_core.spice

.param tperiod = 10u cycles = 7
.param records = 16
.param ttrack  = 3.125u
.param fin     = {cycles / (records * tperiod)}
.param adiff   = 0.891251
.param vcm     = 0.5
.param ramp    = 1u
.param tfirst  = 4u
.param tstop   = {tfirst + (records + 1) * tperiod}

* ---------------------------------------------------------------- supplies
vdda_src vdda 0 pwl(0 0 {ramp} {vdd})
vddd_src vddd 0 pwl(0 0 {ramp} {vdd})

* ---------------------------------------------------------------- reference, board to core
vref_src vref_board_src 0 pwl(0 0 {ramp} {vref})
rref_src vref_board_src vref_board 10
cref_board vref_board cref_esr 100n
rref_esr cref_esr 0 0.1
rref_pin vref_board vref_bond 1
lref_pin vref_bond vref_core 2n

* ---------------------------------------------------------------- inputs through 1 kohm
vinp_src vinp_src 0 sin({vcm} {adiff / 2} {fin} 0 0 30)
vinn_src vinn_src 0 sin({vcm} {-adiff / 2} {fin} 0 0 30)
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* ---------------------------------------------------------------- sample clock, tracking while high
vsample_src sample_src 0 pulse(0 {vdd} {tfirst} 2n 2n {ttrack - 2n} {tperiod})
rsample sample_src sample_in 50
xsample_buf sample sample_in vddd 0 sg13g2_buf_2

* ---------------------------------------------------------------- comparator clock and plates held low
vlow low 0 0

* ---------------------------------------------------------------- converter core and output loads
xcore vinp vinn vref_core vdda 0 sample low
+ low low low low low low low low low
+ low low low low low low low low low
+ outp outn sar_core
xloadp loadp outp vddd 0 sg13g2_buf_2
xloadn loadn outn vddd 0 sg13g2_buf_2

* Supplies start at 0 V, so the run starts from all nodes at 0 V.
.tran 5n {tstop} 0 20n uic
.control
save v(sample) v(vinp_src) v(vinn_src) v(vinp) v(vinn) v(xcore.top_p) v(xcore.top_n)
run
let vd_source = v(vinp_src) - v(vinn_src)
let vd_in = v(vinp) - v(vinn)
let vd_top = v(xcore.top_p) - v(xcore.top_n)
let clock = v(sample)
set wr_singlescale
set wr_vecnames
wrdata sampler_sine_waves.txt clock vd_source vd_in vd_top
.endc
.end

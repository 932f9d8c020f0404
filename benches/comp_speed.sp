comp_speed: sar_comparator resolve time for +-0.5 mV
* ----------------------------------------------------------------------------
* comp_speed.sp: comparator resolve time and energy per decision
* ----------------------------------------------------------------------------
* Each case takes two decisions from power-up.  The first, at -10 mV times the
* sign, sets the SR latch to the opposite state, so the measured decision
* must move it.  The resolve time runs from comp_clk at vdd/2 to the output
* that must rise crossing vdd/2.  The energy is the charge drawn from vdd over
* the measured cycle, reset included, times vdd.  Common mode label 125 stands
* for 125 mV.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cml=0 sign=1
.param vcm={cml*1m}
.param vd={sign*0.5m}

* ---------------------------------------------------------------- supplies
vdd  vdd  0 pwl(0 0 20n {vdd})
vddc vddc 0 pwl(0 0 20n {vdd})

* ---------------------------------------------------------------- inputs onto the sampled array
vp   sp 0 pwl(0 {vcm-sign*5m} 400n {vcm-sign*5m} 410n {vcm+vd/2})
vn   sn 0 pwl(0 {vcm+sign*5m} 400n {vcm+sign*5m} 410n {vcm-vd/2})
rp   sp inp 1k
rn   sn inn 1k
xcp  inp 0 cap_cmim w=69.05u l=69.05u m=1
xcn  inn 0 cap_cmim w=69.05u l=69.05u m=1

* ---------------------------------------------------------------- clock, 250 ns evaluation
vck  ck0 0 pulse(0 {vdd} 100n 2n 2n 248n 500n)
rck  ck0 ck1 50
xck  clk ck1 vddc 0 sg13g2_buf_2

* ---------------------------------------------------------------- comparator and loads
xdut  inp inn clk outp outn vdd 0 sar_comparator
xlp   loadp outp vdd 0 sg13g2_buf_2
xln   loadn outn vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- power-up state
* At t = 0 the supplies are at 0 V while the inputs already sit at the common
* mode, so the preamplifier's inner nodes connect only through devices that are
* off.  They start discharged, as after power-down; left free they have no DC
* solution and ngspice falls back to its transient operating point.
.ic v(xdut.din)=0 v(xdut.dip)=0 v(xdut.tail)=0 v(xdut.t1)=0 v(xdut.t2)=0

.control
set failed = 0
setplot const
let times    = vector(6)
let energies = vector(6)
let index    = 0

foreach label 0 125 500
  foreach sign 1 -1
    alterparam cml = $label
    alterparam sign = $sign
    reset
    save v(clk) v(outp) v(outn) i(vdd) v(vdd)
    tran 50p 950n
    let half  = v(vdd)[length(v(vdd))-1]/2
    let supply = 2*half

    * first decision must have set the opposite state
    let before = -9
    if $sign = 1
      meas tran before find v(outp) at=590n
    else
      meas tran before find v(outn) at=590n
    end
    let edge = -1
    let done = -1
    meas tran edge when v(clk)=half rise=1 td=550n
    if $sign = 1
      meas tran done when v(outp)=half rise=1 td=550n
    else
      meas tran done when v(outn)=half rise=1 td=550n
    end
    let up   = v(outp)[length(v(outp))-1]
    let down = v(outn)[length(v(outn))-1]
    let right = ($sign*(up - down)) gt half
    let charge = 0
    meas tran charge integ i(vdd) from=590n to=950n

    let resolve = (done - edge)*1e9
    let energy  = -charge*supply*1e15
    let good = (before gt -1) and (before lt half) and (edge gt 0) and (done gt edge) and right
    set good = "$&good"
    set resolve = "$&resolve"
    set energy = "$&energy"
    setplot const
    destroy all
    if $good = 0
      echo "comp_speed: wrong or missing decision at cm $label mV, sign $sign"
      set failed = 1
    end
    let times[index] = $resolve
    let energies[index] = $energy
    let index = index + 1
  end
end

* ---------------------------------------------------------------- report
if $failed = 0
  let index = 0
  foreach label 0 125 500
    foreach polarity pos neg
      let time = times[index]
      let energy = energies[index]
      echo "resolve_ns = $&time"
      echo "resolve_ns_cm{$label}_$polarity = $&time"
      echo "energy_fj_cm{$label}_$polarity = $&energy"
      let index = index + 1
    end
  end
else
  echo "comp_speed: failed, no figure printed"
end
.endc
.end

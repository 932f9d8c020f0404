comp_offset: sar_comparator untrimmed offset against common mode, bisection
* ----------------------------------------------------------------------------
* comp_offset.sp: comparator offset search over common mode
* ----------------------------------------------------------------------------
* At the first common mode the differential input is bisected over +-10 mV in
* 10 steps, and at each later one over +-1.25 mV about the trip point before it
* in 7 steps, one decision per step from a fresh power-up.  Either way the last
* interval is 19.5 uV wide, so the shift is known to 20 uV, a fiftieth of the
* 1 mV row.  A trip point within one interval of its window's edge fails the
* run; past the narrow window the shift is above 1.25 mV in any case.
* Common mode label 62 stands for 62.5 mV.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cml=0 vd=0
.param vcm={cml == 62 ? 0.0625 : cml*1m}

* ---------------------------------------------------------------- supplies
vdd  vdd  0 pwl(0 0 20n {vdd})
vddc vddc 0 pwl(0 0 20n {vdd})

* ---------------------------------------------------------------- inputs onto the sampled array
vp   sp 0 {vcm+vd/2}
vn   sn 0 {vcm-vd/2}
rp   sp inp 1k
rn   sn inn 1k
xcp  inp 0 cap_cmim w=69.05u l=69.05u m=1
xcn  inn 0 cap_cmim w=69.05u l=69.05u m=1

* ---------------------------------------------------------------- clock, reset until 60 ns
vck  ck0 0 pulse(0 {vdd} 60n 2n 2n 248n 625n)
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
let offsets = vector(5)
let index   = 0

foreach label 0 62 125 250 500

  * bisection
  setplot const
  if index = 0
    let low   = -10m
    let high  = 10m
    let steps = 10
  else
    let low   = offsets[index - 1] - 1.25m
    let high  = offsets[index - 1] + 1.25m
    let steps = 7
  end
  let edge = (high - low)/2^steps
  let first = low
  let last  = high
  let step = 0
  while step lt steps
    let middle = (low + high)/2
    set value = "$&middle"
    alterparam cml = $label
    alterparam vd = $value
    reset
    save v(outp) v(outn) v(vdd)
    tran 0.2n 120n
    let half = v(vdd)[length(v(vdd))-1]/2
    let up   = v(outp)[length(v(outp))-1]
    let down = v(outn)[length(v(outn))-1]
    let valid = abs(up - down) gt half
    let above = up gt down
    set valid = "$&valid"
    set above = "$&above"
    setplot const
    destroy all
    if $valid = 0
      echo "comp_offset: no valid decision at cm $label mV, vd $value"
      set failed = 1
    end
    if $above = 1
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip = (low + high)/2
  if trip lt first + edge | trip gt last - edge
    echo "comp_offset: trip point at the edge of its search window for cm $label mV"
    set failed = 1
  end
  let offsets[index] = trip

  let index = index + 1
end

* ---------------------------------------------------------------- report
if $failed = 0
  let index = 0
  foreach label 0 62 125 250 500
    let offset = offsets[index]*1e3
    echo "offset_mv_cm$label = $&offset"
    let index = index + 1
  end
  let shift = (vecmax(offsets) - vecmin(offsets))*1e3
  echo "shift_mv = $&shift"
else
  echo "comp_offset: failed, no figure printed"
end
.endc
.end

comp_noise: sar_comparator input-referred noise estimate from .noise
* ----------------------------------------------------------------------------
* comp_noise.sp: comparator noise estimate over its integration window
* ----------------------------------------------------------------------------
* This is an estimate.  ngspice has no periodic noise analysis, so the
* preamplifier is frozen at its integration operating point and its white and
* flicker noise are weighted by the integrate-and-dump window in the post script.
*
* A transient at +-0.5 mV gives the preamplifier gain at the moment the latch
* fires (first latch node at vdd/2) and the integration window, taken from the
* moment the preamplifier outputs leave 0 V to that moment.  The clock edge
* itself is not used as the start, because the outputs are first pulled below
* ground by clock feedthrough and only then integrate, so the shorter window is
* the conservative one.  The operating point holds the clock high, the
* preamplifier outputs at half their firing level and the latch nodes at vdd,
* all through 1 milliohm from sources whose currents are sensed.  outp is held
* at vdd the same way, because with both SR inputs high the operating point
* otherwise rests on the SR latch's metastable point.  The input-referred
* density is the differential output current noise over the transconductance
* from a series source at inp.  The latch is treated the same way, with its
* inputs held at the firing level, its nodes at 0.75 vdd, and its window from
* the first latch node leaving 0.95 vdd to vdd/2.  Common mode label 62 stands
* for 62.5 mV.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cml=0 vd=0 hold=0 clockhold=0 vdhold=0 vlhold=0
.param vcm={cml == 62 ? 0.0625 : cml*1m}
.param rhold={hold == 1 ? 1m : 1T}

* ---------------------------------------------------------------- supplies
vdd  vdd  0 dc {hold*vdd} pwl(0 0 20n {vdd})
vddc vddc 0 dc {hold*vdd} pwl(0 0 20n {vdd})

* ---------------------------------------------------------------- inputs onto the sampled array
vp    sp 0 {vcm+vd/2}
vn    sn 0 {vcm-vd/2}
rp    sp arrayp 1k
rn    sn inn 1k
xcp   arrayp 0 cap_cmim w=69.05u l=69.05u m=1
xcn   inn 0 cap_cmim w=69.05u l=69.05u m=1
vtest arrayp inp dc 0 ac 1

* ---------------------------------------------------------------- clock, held high for the noise runs
vck  ck0 0 dc {clockhold*vdd} pulse(0 {vdd} 60n 2n 2n 248n 625n)
rck  ck0 ck1 50
xck  clk ck1 vddc 0 sg13g2_buf_2

* ---------------------------------------------------------------- comparator and loads
xdut  inp inn clk outp outn vdd 0 sar_comparator
xlp   loadp outp vdd 0 sg13g2_buf_2
xln   loadn outn vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- operating point holds and current sense
vhdp  holddp 0 dc {vdhold} ac 0
vhdn  holddn 0 dc {vdhold}
rhdp  holddp xdut.dip {rhold}
rhdn  holddn xdut.din {rhold}
vhlp  holdlp 0 dc {vlhold}
vhln  holdln 0 dc {vlhold}
rhlp  holdlp xdut.lp {rhold}
rhln  holdln xdut.ln {rhold}
vhop  holdop 0 dc {hold*vdd}
rhop  holdop outp {rhold}
hdp   sensedp 0 vhdp 1
hdn   dsense sensedp vhdn -1
hlp   senselp 0 vhlp 1
hln   lsense senselp vhln -1

* ---------------------------------------------------------------- power-up state
* At t = 0 the supplies are at 0 V while the inputs already sit at the common
* mode, so the preamplifier's inner nodes connect only through devices that are
* off.  They start discharged, as after power-down; left free they have no DC
* solution and ngspice falls back to its transient operating point.
.ic v(xdut.din)=0 v(xdut.dip)=0 v(xdut.tail)=0 v(xdut.t1)=0 v(xdut.t2)=0

.control
set failed = 0

foreach label 0 62 125 250 500

  * transients for gain and windows
  foreach sign 1 -1
    let drive = $sign*0.5m
    set drive = "$&drive"
    alterparam cml = $label
    alterparam hold = 0
    alterparam clockhold = 0
    alterparam vd = $drive
    reset
    save v(clk) v(vdd) v(xdut.dip) v(xdut.din) v(xdut.lp) v(xdut.ln)
    tran 0.05n 100n
    let half = v(vdd)[length(v(vdd))-1]/2
    let edge = -1
    let fire = -1
    let start = -1
    let leave = -1
    meas tran edge when v(clk)=half rise=1
    if $sign = 1
      meas tran fire when v(xdut.lp)=half fall=1
      meas tran leave when v(xdut.lp)=half*1.9 fall=1
    else
      meas tran fire when v(xdut.ln)=half fall=1
      meas tran leave when v(xdut.ln)=half*1.9 fall=1
    end
    let rising = 0
    let falling = 0
    if (edge gt 0) and (fire gt edge) and (leave gt edge)
      meas tran start when v(xdut.dip)=0 rise=1 td=$&edge
      meas tran rising find v(xdut.dip) at=fire
      meas tran falling find v(xdut.din) at=fire
    end
    let good = (edge gt 0) and (fire gt edge) and (leave gt edge) and (start gt edge) and (fire gt start)
    let spread = rising - falling
    let level = (rising + falling)/2
    let window = fire - start
    let latch = fire - leave
    set good = "$&good"
    if $sign = 1
      set plus = "$&spread"
    else
      set minus = "$&spread"
    end
    set level = "$&level"
    set window = "$&window"
    set latch = "$&latch"
    set supply = "$&half"
    destroy all
    if $good = 0
      echo "comp_noise: latch did not fire or window not found at cm $label mV"
      set failed = 1
    end
  end
  let gain = (($plus) - ($minus))/1m
  echo "$window $latch $&gain $level" > comp_noise_window_cm{$label}.txt
  destroy all

  * preamplifier noise at mid-window
  let dmid = $level/2
  let dfire = $level
  let lhigh = 2*$supply
  let lmid = 1.5*$supply
  set dmid = "$&dmid"
  set dfire = "$&dfire"
  set lhigh = "$&lhigh"
  set lmid = "$&lmid"
  destroy all
  alterparam vd = 0
  alterparam hold = 1
  alterparam clockhold = 1
  alterparam vdhold = $dmid
  alterparam vlhold = $lhigh
  reset

  * input capacitance, evaluating
  ac lin 1 1meg 1meg
  let cin = abs(imag(i(vtest)))/(2*pi*1meg)*1e15
  echo "cin_eval_ff_cm$label = $&cin"
  destroy all

  noise v(dsense) vtest dec 20 1k 100g
  setplot noise1
  wrdata comp_noise_pre_cm{$label}.txt inoise_spectrum
  destroy all

  * latch noise at its firing point
  alterparam vdhold = $dfire
  alterparam vlhold = $lmid
  reset
  noise v(lsense) vhdp dec 20 1k 100g
  setplot noise1
  wrdata comp_noise_latch_cm{$label}.txt inoise_spectrum
  destroy all

  * input capacitance, in reset
  alterparam clockhold = 0
  alterparam vdhold = 0
  alterparam vlhold = $lhigh
  reset
  ac lin 1 1meg 1meg
  let cin = abs(imag(i(vtest)))/(2*pi*1meg)*1e15
  echo "cin_reset_ff_cm$label = $&cin"
  destroy all
end

if $failed = 1
  echo "comp_noise: failed"
  quit 1
end
.endc
.end

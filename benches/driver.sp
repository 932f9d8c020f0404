driver bench: MSB group of the array moved from vref to ground
* The p-side array with its top plate held near 0.5 V through 1 Gohm, loaded
* by 250 fF for the comparator input.  The MSB driver is fed by a kit buffer
* from the controller's supply.  settle_ns runs from the buffer input edge to
* the last time the top plate leaves the band of 0.5 LSB around its value
* 1 us later.  The top plate undershoots, because its fall kicks the other
* bottom plates below vref and their small drivers pull them back, so both
* edges of the band are searched.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---------------------------------------------------------------- supplies and reference network
vddd vddd 0 pwl(0 0 1u {vdd})
vref_src vref_src 0 pwl(0 0 1u {vref})
rref_src vref_src vref_board 10
cref_board vref_board cref_esr 100n
rref_esr cref_esr 0 0.1
rref_pin vref_board vref_bond 1
lref_pin vref_bond vref 2n
xcref vref 0 cap_cmim w=115.4e-6 l=115.4e-6 m=1

* ---------------------------------------------------------------- controller side
vmove move_src 0 pwl(0 0 12u 0 12.002u {vdd})
rmove move_src move 50
xbuf dp8 move vddd 0 sg13g2_buf_2
vlow low 0 0

* ---------------------------------------------------------------- array and drivers
xdrive8 dp8 bot8 vref 0 sar_driver wn=1.0u
xdrive7 low bot7 vref 0 sar_driver wn=0.5u
xdrive6 low bot6 vref 0 sar_driver wn=0.3u
xdrive5 low bot5 vref 0 sar_driver wn=0.15u
xdrive4 low bot4 vref 0 sar_driver wn=0.15u
xdrive3 low bot3 vref 0 sar_driver wn=0.15u
xdrive2 low bot2 vref 0 sar_driver wn=0.15u
xdrive1 low bot1 vref 0 sar_driver wn=0.15u
xdrive0 low bot0 vref 0 sar_driver wn=0.15u
xarray bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 top vref 0 sar_array
xcomp_load top 0 cparasitic C=250f
rbias top cm 1G
vcm cm 0 0.5

.tran 0.5n 13u
.control
save v(top) v(move_src) v(vref) v(bot8)
run
meas tran t_edge when v(move_src)=0.5 rise=1
meas tran vref_start find v(vref) at=11.9u
meas tran v_final find v(top) at=13u
meas tran vref_min min v(vref) from=12u to=12.4u
let upper = v_final + vref_start / 1024
let lower = v_final - vref_start / 1024
let t_upper = -1
let t_lower = -1
meas tran t_upper when v(top)=upper cross=last
meas tran t_lower when v(top)=lower cross=last
let t_settle = t_upper
if t_lower > t_upper
  let t_settle = t_lower
end
if t_edge > 0 and t_upper > t_edge and vref_start > 0.9
  let settle = (t_settle - t_edge) * 1e9
  let droop = (vref_start - vref_min) * 1e3
  meas tran v_before find v(top) at=11.9u
  let step = (v_before - v_final) * 1e3
  echo "settle_ns = $&settle"
  echo "vref_droop_mv = $&droop"
  echo "top_step_mv = $&step"
else
  echo "driver: top plate step not found"
  quit 1
end
.endc
.end

* ----------------------------------------------------------------------------
* sar_ctrl.spice: controller cosimulation behind kit standard cells
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sar_ctrl_cosim clk rst_n outp sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done
+ vddd vssd

* ---------------------------------------------------------------- inputs
xin_clk      clk_buf      clk      vddd vssd sg13g2_buf_2
xin_rst_n    rst_n_buf    rst_n    vddd vssd sg13g2_buf_2
xin_outp     outp_buf     outp     vddd vssd sg13g2_buf_2

ain [clk_buf rst_n_buf outp_buf] [clk_dig rst_n_dig outp_dig] to_digital

* ---------------------------------------------------------------- controller
* ngspice lowers the case of the sim_args path, so the path must be lower case.
* signoff replaces $ROOT by the project's root, and a deck run by hand must do
* the same before ngspice reads it.
actl [clk_dig rst_n_dig outp_dig]
+ [sample_dig comp_clk_dig
+  dp8_dig dp7_dig dp6_dig dp5_dig dp4_dig dp3_dig dp2_dig dp1_dig dp0_dig
+  dn8_dig dn7_dig dn6_dig dn5_dig dn4_dig dn3_dig dn2_dig dn1_dig dn0_dig
+  data9_dig data8_dig data7_dig data6_dig data5_dig
+  data4_dig data3_dig data2_dig data1_dig data0_dig done_dig] sar_ctrl_vvp

* ---------------------------------------------------------------- core outputs
acore [sample_dig comp_clk_dig
+  dp8_dig dp7_dig dp6_dig dp5_dig dp4_dig dp3_dig dp2_dig dp1_dig dp0_dig
+  dn8_dig dn7_dig dn6_dig dn5_dig dn4_dig dn3_dig dn2_dig dn1_dig dn0_dig]
+ [sample_pre comp_clk_pre
+  dp8_pre dp7_pre dp6_pre dp5_pre dp4_pre dp3_pre dp2_pre dp1_pre dp0_pre
+  dn8_pre dn7_pre dn6_pre dn5_pre dn4_pre dn3_pre dn2_pre dn1_pre dn0_pre] to_analog

xout_sample   sample    sample_pre    vddd vssd sg13g2_buf_2
xout_comp_clk comp_clk  comp_clk_pre  vddd vssd sg13g2_buf_2
xout_dp8      dp8       dp8_pre       vddd vssd sg13g2_buf_2
xout_dp7      dp7       dp7_pre       vddd vssd sg13g2_buf_2
xout_dp6      dp6       dp6_pre       vddd vssd sg13g2_buf_2
xout_dp5      dp5       dp5_pre       vddd vssd sg13g2_buf_2
xout_dp4      dp4       dp4_pre       vddd vssd sg13g2_buf_2
xout_dp3      dp3       dp3_pre       vddd vssd sg13g2_buf_2
xout_dp2      dp2       dp2_pre       vddd vssd sg13g2_buf_2
xout_dp1      dp1       dp1_pre       vddd vssd sg13g2_buf_2
xout_dp0      dp0       dp0_pre       vddd vssd sg13g2_buf_2
xout_dn8      dn8       dn8_pre       vddd vssd sg13g2_buf_2
xout_dn7      dn7       dn7_pre       vddd vssd sg13g2_buf_2
xout_dn6      dn6       dn6_pre       vddd vssd sg13g2_buf_2
xout_dn5      dn5       dn5_pre       vddd vssd sg13g2_buf_2
xout_dn4      dn4       dn4_pre       vddd vssd sg13g2_buf_2
xout_dn3      dn3       dn3_pre       vddd vssd sg13g2_buf_2
xout_dn2      dn2       dn2_pre       vddd vssd sg13g2_buf_2
xout_dn1      dn1       dn1_pre       vddd vssd sg13g2_buf_2
xout_dn0      dn0       dn0_pre       vddd vssd sg13g2_buf_2

* ---------------------------------------------------------------- bench outputs
aresult [data9_dig data8_dig data7_dig data6_dig data5_dig
+  data4_dig data3_dig data2_dig data1_dig data0_dig done_dig]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done] to_analog

* ---------------------------------------------------------------- models
.model sar_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/sar_ctrl.vvp"]
.model to_digital   adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog    dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

.ends sar_ctrl_cosim

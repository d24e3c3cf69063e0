.subckt baira_digital CLK PD DEC RANGE_MODE1 RANGE_MODE0 SMP TOP HI9 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1
+ HI0 COARSE LEN PDA DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3
+ DATA2 DATA1 DATA0 RANGE VALID VDDD VSS

* receivers
XRX_CLK clk_rx CLK VDDD VSS sg13g2_buf_1
XRX_PD pd_rx PD VDDD VSS sg13g2_buf_1
XRX_DEC dec_rx DEC VDDD VSS sg13g2_buf_1
* the mode pins are static and read at one edge a conversion, so the smallest buffer serves
XRX_MODE1 mode1_rx RANGE_MODE1 VDDD VSS sg13g2_buf_1
XRX_MODE0 mode0_rx RANGE_MODE0 VDDD VSS sg13g2_buf_1

* a single threshold keeps the bridge from passing through unknown, which
* icarus would take as a second posedge on every clock edge
AIN [clk_rx pd_rx dec_rx mode1_rx mode0_rx] [clk_d pd_d dec_d mode1_d mode0_d] baira_receive
.model baira_receive adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=10p fall_delay=10p

* sar logic under icarus, delay about a kit flip-flop's clock to output
ALOGIC [clk_d pd_d dec_d mode1_d mode0_d] [smp_d top_d hi9_d hi8_d hi7_d hi6_d hi5_d hi4_d
+ hi3_d hi2_d hi1_d hi0_d coarse_d len_d pda_d data11_d data10_d data9_d
+ data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ range_d valid_d] baira_logic
.model baira_logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/baira_sar.vvp"]

* bridges into the kit buffers
AOUT [smp_d top_d hi9_d hi8_d hi7_d hi6_d hi5_d hi4_d hi3_d hi2_d hi1_d hi0_d
+ coarse_d len_d pda_d data11_d data10_d data9_d data8_d data7_d data6_d
+ data5_d data4_d data3_d data2_d data1_d data0_d range_d valid_d]
+ [smp_tx top_tx hi9_tx hi8_tx hi7_tx hi6_tx hi5_tx hi4_tx hi3_tx hi2_tx hi1_tx hi0_tx
+ coarse_tx len_tx pda_tx data11_tx data10_tx data9_tx data8_tx data7_tx
+ data6_tx data5_tx data4_tx data3_tx data2_tx data1_tx data0_tx range_tx
+ valid_tx] baira_drive
.model baira_drive dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=80p t_fall=80p

* output buffers, larger where a pin fans out to switch drivers
XTX_SMP SMP smp_tx VDDD VSS sg13g2_buf_1
XTX_TOP TOP top_tx VDDD VSS sg13g2_buf_4
XTX_HI9 HI9 hi9_tx VDDD VSS sg13g2_buf_4
XTX_HI8 HI8 hi8_tx VDDD VSS sg13g2_buf_2
XTX_HI7 HI7 hi7_tx VDDD VSS sg13g2_buf_1
XTX_HI6 HI6 hi6_tx VDDD VSS sg13g2_buf_1
XTX_HI5 HI5 hi5_tx VDDD VSS sg13g2_buf_1
XTX_HI4 HI4 hi4_tx VDDD VSS sg13g2_buf_1
XTX_HI3 HI3 hi3_tx VDDD VSS sg13g2_buf_1
XTX_HI2 HI2 hi2_tx VDDD VSS sg13g2_buf_1
XTX_HI1 HI1 hi1_tx VDDD VSS sg13g2_buf_1
XTX_HI0 HI0 hi0_tx VDDD VSS sg13g2_buf_1
XTX_COARSE COARSE coarse_tx VDDD VSS sg13g2_buf_1
XTX_LEN LEN len_tx VDDD VSS sg13g2_buf_1
XTX_PDA PDA pda_tx VDDD VSS sg13g2_buf_1
XTX_DATA11 DATA11 data11_tx VDDD VSS sg13g2_buf_1
XTX_DATA10 DATA10 data10_tx VDDD VSS sg13g2_buf_1
XTX_DATA9 DATA9 data9_tx VDDD VSS sg13g2_buf_1
XTX_DATA8 DATA8 data8_tx VDDD VSS sg13g2_buf_1
XTX_DATA7 DATA7 data7_tx VDDD VSS sg13g2_buf_1
XTX_DATA6 DATA6 data6_tx VDDD VSS sg13g2_buf_1
XTX_DATA5 DATA5 data5_tx VDDD VSS sg13g2_buf_1
XTX_DATA4 DATA4 data4_tx VDDD VSS sg13g2_buf_1
XTX_DATA3 DATA3 data3_tx VDDD VSS sg13g2_buf_1
XTX_DATA2 DATA2 data2_tx VDDD VSS sg13g2_buf_1
XTX_DATA1 DATA1 data1_tx VDDD VSS sg13g2_buf_1
XTX_DATA0 DATA0 data0_tx VDDD VSS sg13g2_buf_1
XTX_RANGE RANGE range_tx VDDD VSS sg13g2_buf_1
XTX_VALID VALID valid_tx VDDD VSS sg13g2_buf_1
.ends baira_digital

* Plasar SAR logic in d_cosim with its bridges and output buffers

.subckt sar_io CLK RST_N CMP SMP RST CLKC PG10 PG9 PG8 PG7 PG6 PG5 PG4 PG3 PG2 PG1 PG0
+ NG10 NG9 NG8 NG7 NG6 NG5 NG4 NG3 NG2 NG1 NG0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3
+ DOUT2 DOUT1 DOUT0 EOC VDD VSS

* Input bridges
* One threshold at half the supply, as a CMOS input sees it, at every corner.
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(CMP VSS)] [clk_d rst_n_d cmp_d] sar_in
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Logic
* RST, PG and NG leave the logic inverted and the ~ turns them back. d_cosim
* drives zeros until its first evaluation, and these are then the reset state.
* NG3..NG0 equal PG3..PG0 and are taken from the PG bridges.
ALOGIC [clk_d rst_n_d cmp_d] [smp_d ~rst_d clkc_d ~pg10_d ~pg9_d ~pg8_d ~pg7_d ~pg6_d
+ ~pg5_d ~pg4_d ~pg3_d ~pg2_d ~pg1_d ~pg0_d ~ng10_d ~ng9_d ~ng8_d ~ng7_d ~ng6_d ~ng5_d
+ ~ng4_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ eoc_d] sar_logic
* The delay stands for the clock-to-output time of the kit flops.
.model sar_logic d_cosim simulation="$ROOT/build/sar_logic.so" delay=300p

* Output bridges
AOUT [smp_d rst_d clkc_d pg10_d pg9_d pg8_d pg7_d pg6_d pg5_d pg4_d pg3_d pg2_d pg1_d
+ pg0_d ng10_d ng9_d ng8_d ng7_d ng6_d ng5_d ng4_d dout9_d dout8_d dout7_d dout6_d
+ dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d eoc_d]
+ [%vd(smp_a VSS) %vd(rst_a VSS) %vd(clkc_a VSS) %vd(pg10_a VSS) %vd(pg9_a VSS)
+ %vd(pg8_a VSS) %vd(pg7_a VSS) %vd(pg6_a VSS) %vd(pg5_a VSS) %vd(pg4_a VSS)
+ %vd(pg3_a VSS) %vd(pg2_a VSS) %vd(pg1_a VSS) %vd(pg0_a VSS) %vd(ng10_a VSS)
+ %vd(ng9_a VSS) %vd(ng8_a VSS) %vd(ng7_a VSS) %vd(ng6_a VSS) %vd(ng5_a VSS)
+ %vd(ng4_a VSS) %vd(dout9_a VSS) %vd(dout8_a VSS) %vd(dout7_a VSS) %vd(dout6_a VSS)
+ %vd(dout5_a VSS) %vd(dout4_a VSS) %vd(dout3_a VSS) %vd(dout2_a VSS) %vd(dout1_a VSS)
+ %vd(dout0_a VSS) %vd(eoc_a VSS)] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output buffers
XBRST RST rst_a VDD VSS sg13g2_buf_4 $ dac_reset's gate booster
XBSMP SMP smp_a VDD VSS sg13g2_buf_2 $ one bootstrap core
XBCLKC CLKC clkc_a VDD VSS sg13g2_buf_2 $ StrongARM clock, a few um

* Driver gates
* Gate width follows the bit weight, about 10 um for B9 down to 0.3 um.
XBPG10 PG10 pg10_a VDD VSS sg13g2_buf_1
XBPG9 PG9 pg9_a VDD VSS sg13g2_buf_4 $ B9 driver, about 10 um
XBPG8 PG8 pg8_a VDD VSS sg13g2_buf_2 $ B8 driver, about 5 um
XBPG7 PG7 pg7_a VDD VSS sg13g2_buf_1 $ 2.7 um and less from here
XBPG6 PG6 pg6_a VDD VSS sg13g2_buf_1
XBPG5 PG5 pg5_a VDD VSS sg13g2_buf_1
XBPG4 PG4 pg4_a VDD VSS sg13g2_buf_1
XBPG3 PG3 pg3_a VDD VSS sg13g2_buf_1
XBPG2 PG2 pg2_a VDD VSS sg13g2_buf_1
XBPG1 PG1 pg1_a VDD VSS sg13g2_buf_1
XBPG0 PG0 pg0_a VDD VSS sg13g2_buf_1
XBNG10 NG10 ng10_a VDD VSS sg13g2_buf_1
XBNG9 NG9 ng9_a VDD VSS sg13g2_buf_4
XBNG8 NG8 ng8_a VDD VSS sg13g2_buf_2
XBNG7 NG7 ng7_a VDD VSS sg13g2_buf_1
XBNG6 NG6 ng6_a VDD VSS sg13g2_buf_1
XBNG5 NG5 ng5_a VDD VSS sg13g2_buf_1
XBNG4 NG4 ng4_a VDD VSS sg13g2_buf_1
XBNG3 NG3 pg3_a VDD VSS sg13g2_buf_1
XBNG2 NG2 pg2_a VDD VSS sg13g2_buf_1
XBNG1 NG1 pg1_a VDD VSS sg13g2_buf_1
XBNG0 NG0 pg0_a VDD VSS sg13g2_buf_1

* Digital outputs
XBDOUT9 DOUT9 dout9_a VDD VSS sg13g2_buf_1
XBDOUT8 DOUT8 dout8_a VDD VSS sg13g2_buf_1
XBDOUT7 DOUT7 dout7_a VDD VSS sg13g2_buf_1
XBDOUT6 DOUT6 dout6_a VDD VSS sg13g2_buf_1
XBDOUT5 DOUT5 dout5_a VDD VSS sg13g2_buf_1
XBDOUT4 DOUT4 dout4_a VDD VSS sg13g2_buf_1
XBDOUT3 DOUT3 dout3_a VDD VSS sg13g2_buf_1
XBDOUT2 DOUT2 dout2_a VDD VSS sg13g2_buf_1
XBDOUT1 DOUT1 dout1_a VDD VSS sg13g2_buf_1
XBDOUT0 DOUT0 dout0_a VDD VSS sg13g2_buf_1
XBEOC EOC eoc_a VDD VSS sg13g2_buf_1

* Routes to the analog blocks (estimate, 50 um of Metal2 each)
XCWRST RST VSS cparasitic c=5f
XCWSMP SMP VSS cparasitic c=5f
XCWCLKC CLKC VSS cparasitic c=5f
XCWPG10 PG10 VSS cparasitic c=5f
XCWPG9 PG9 VSS cparasitic c=5f
XCWPG8 PG8 VSS cparasitic c=5f
XCWPG7 PG7 VSS cparasitic c=5f
XCWPG6 PG6 VSS cparasitic c=5f
XCWPG5 PG5 VSS cparasitic c=5f
XCWPG4 PG4 VSS cparasitic c=5f
XCWPG3 PG3 VSS cparasitic c=5f
XCWPG2 PG2 VSS cparasitic c=5f
XCWPG1 PG1 VSS cparasitic c=5f
XCWPG0 PG0 VSS cparasitic c=5f
XCWNG10 NG10 VSS cparasitic c=5f
XCWNG9 NG9 VSS cparasitic c=5f
XCWNG8 NG8 VSS cparasitic c=5f
XCWNG7 NG7 VSS cparasitic c=5f
XCWNG6 NG6 VSS cparasitic c=5f
XCWNG5 NG5 VSS cparasitic c=5f
XCWNG4 NG4 VSS cparasitic c=5f
XCWNG3 NG3 VSS cparasitic c=5f
XCWNG2 NG2 VSS cparasitic c=5f
XCWNG1 NG1 VSS cparasitic c=5f
XCWNG0 NG0 VSS cparasitic c=5f

.ends sar_io

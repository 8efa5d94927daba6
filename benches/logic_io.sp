Plasar logic_io: sar_io in d_cosim with a fixed comparator pattern
.include ../ip/sar_io.spice

* Supply and clock
VDD vdd_source 0 {vdd}
RVDD vdd_source vdd 1
VCLK clk_source 0 PULSE(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
RCLK clk_source clk 50

* Reset
* Low for two rising edges and released on the falling edge at 125.5 ns, so
* the precharge cycle (cycle 15) starts at 156.75 ns, cycle 0 of the first
* conversion at 219.25 ns and the second at 1219.25 ns.
VRSTN rst_n_source 0 PWL(0 0 125n 0 126n {vdd})
RRSTN rst_n_source rst_n 50

* Comparator pattern for code 613 (10 0110 0101)
* CMP changes 5 ns after each CLKC rise and is high where a trial bit is cleared.
VCMP cmp_source 0 PWL(0 0 62.5n 0 63.5n {vdd} 187.5n {vdd} 188.5n 0 312.5n 0 313.5n {vdd}
+ 437.5n {vdd} 438.5n 0 500n 0 501n {vdd} 562.5n {vdd} 563.5n 0 1000n 0) r=0 td=443n
RCMP cmp_source cmp 100

XLOGIC clk rst_n cmp smp rst clkc
+ pg10 pg9 pg8 pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0
+ ng10 ng9 ng8 ng7 ng6 ng5 ng4 ng3 ng2 ng1 ng0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc vdd 0 sar_io

* Loads
* Gate loads of the analog blocks as kit capacitors: RST about 15 um of NMOS,
* SMP the bootstrap core, CLKC the StrongARM clock, PGk and NGk in proportion to Bk.
XCRST rst 0 cparasitic c=25f
XCSMP smp 0 cparasitic c=10f
XCCLKC clkc 0 cparasitic c=8f
XCPG9 pg9 0 cparasitic c=15f
XCNG9 ng9 0 cparasitic c=10f
XCPG8 pg8 0 cparasitic c=8f
XCNG8 ng8 0 cparasitic c=5f
XCPG7 pg7 0 cparasitic c=4f
XCNG7 ng7 0 cparasitic c=3f
XCPG6 pg6 0 cparasitic c=2f
XCNG6 ng6 0 cparasitic c=2f
XCPG5 pg5 0 cparasitic c=1f
XCNG5 ng5 0 cparasitic c=1f
XCPG4 pg4 0 cparasitic c=1f
XCNG4 ng4 0 cparasitic c=1f
XCPG3 pg3 0 cparasitic c=4f
XCNG3 ng3 0 cparasitic c=3f
XCPG2 pg2 0 cparasitic c=2f
XCNG2 ng2 0 cparasitic c=2f
XCPG1 pg1 0 cparasitic c=1f
XCNG1 ng1 0 cparasitic c=1f
XCPG0 pg0 0 cparasitic c=1f
XCNG0 ng0 0 cparasitic c=1f
XCPG10 pg10 0 cparasitic c=1f
XCNG10 ng10 0 cparasitic c=1f
XCEOC eoc 0 cparasitic c=5f

.control
save clk rst_n cmp smp rst clkc eoc pg10 pg9 pg8 pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0
+ ng10 ng9 ng8 ng7 ng6 ng5 ng4 ng3 ng2 ng1 ng0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 i(vdd)
tran 0.05n 2250n 0 0.1n

* Buffer current over the second conversion
meas tran i_vdd avg i(vdd) from=1219.25n to=2219.25n
let buffer_current_ua = -i_vdd * 1e6
print buffer_current_ua

* Edges against the cycle map
meas tran t_clk_cycle2 when v(clk)=0.6 rise=6
meas tran t_rst_fall when v(rst)=0.6 fall=2
meas tran t_clk_fall_cycle2 when v(clk)=0.6 fall=6
meas tran t_smp_fall when v(smp)=0.6 fall=1
meas tran t_clk_fall_cycle3 when v(clk)=0.6 fall=7
meas tran t_clkc_rise when v(clkc)=0.6 rise=1
meas tran t_clk_cycle13 when v(clk)=0.6 rise=17
meas tran t_eoc_rise when v(eoc)=0.6 rise=1
meas tran t_clk_cycle14 when v(clk)=0.6 rise=18
meas tran t_pg0_rise when v(pg0)=0.6 rise=1 td=1050n
meas tran t_clk_fall_cycle15 when v(clk)=0.6 fall=19
meas tran t_ng10_fall when v(ng10)=0.6 fall=1 td=1150n
let rst_delay_ns = (t_rst_fall - t_clk_cycle2) * 1e9
let smp_delay_ns = (t_smp_fall - t_clk_fall_cycle2) * 1e9
let clkc_delay_ns = (t_clkc_rise - t_clk_fall_cycle3) * 1e9
let eoc_delay_ns = (t_eoc_rise - t_clk_cycle13) * 1e9
let lsb_return_delay_ns = (t_pg0_rise - t_clk_cycle14) * 1e9
let msb_release_delay_ns = (t_ng10_fall - t_clk_fall_cycle15) * 1e9
print rst_delay_ns smp_delay_ns clkc_delay_ns eoc_delay_ns lsb_return_delay_ns msb_release_delay_ns

* Levels on a 0.05 ns grid
* A level counts as high above 0.54 V, half of the lowest supply.
linearize smp rst clkc eoc pg10 pg9 pg8 pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0
+ ng10 ng9 ng8 ng7 ng6 ng5 ng4 ng3 ng2 ng1 ng0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
let step = 0.05n
let half = 0.54

* Codes after each conversion
let weight = 512
let code1 = 0
let code2 = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let code1 = code1 + weight * (v(dout$bit)[1150n / step] gt half)
  let code2 = code2 + weight * (v(dout$bit)[2150n / step] gt half)
  let weight = weight / 2
end

* Levels at a few instants against the cycle map
* Each word is x, then SMP RST CLKC, PG10..PG0 and NG10..NG0. The leading x
* keeps ngspice from reading the word as a number.
set names = ( smp rst clkc pg10 pg9 pg8 pg7 pg6 pg5 pg4 pg3 pg2 pg1 pg0 ng10 ng9 ng8 ng7 ng6 ng5 ng4 ng3 ng2 ng1 ng0 )
set expected = ( x0101111111111111111111111 x1101111111111100000001111 x0001011111111110111111111
+ x0011011111111110111111111 x0001011001101010110011010 x0001011001111110110011111
+ x0001111111111100000001111 x0001011001101010110011010 )
let mismatches = 0
let instant = 0
foreach time 150n 300n 420n 450n 1050n 1110n 1200n 2050n
  let instant = instant + 1
  set word = "x"
  foreach name $names
    let bit = v($name)[$time / step] gt half
    set word = $word$&bit
  end
  set wanted = $expected[$&instant]
  strcmp differs "$word" "$wanted"
  if $differs ne 0
    let mismatches = mismatches + 1
  end
  echo at $time levels $word expected $wanted
end

echo code1 = $&code1
echo code2 = $&code2
print mismatches
.endc
.end

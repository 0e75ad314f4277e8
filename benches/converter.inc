* CLOCK
* 24 MHz from 50 ohm with 1 ns edges into a kit clock buffer
.param tclk = 41.6667n
VCLK clk_source 0 pulse(0 {vdd} 10n 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_source clk_pad 50
XBCLK clk_buf clk_pad vdd 0 sg13g2_buf_2
XWCLK clk_buf 0 cparasitic c=5f

* CONVERTER
XCORE vdd vref 0 inp inn sample_in cmpclk_in cmpen_in
+ p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 cmp pitsa_core

* CONTROLLER
* One threshold at half the supply, because a gap between in_low and in_high
* passes an unknown that Icarus counts as a second clock edge. Decisions take
* 50 ps and edges 100 ps, so the kit cells on either side set the timing.
AIN [clk_buf rst_n start cmp] [dclk drst dstart dcmp] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
ACTRL [dclk drst dstart dcmp]
+ [dsample dcmpclk dcmpen dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9
+ do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 dvalid] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]
AOUT [dsample dcmpclk dcmpen dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9]
+ [sample_in cmpclk_in cmpen_in p0 p1 p2 p3 p4 p5 p6 p7 p8 p9] to_cells
.model to_cells dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* OUTPUT CODE
ACODE [do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 dvalid]
+ [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 valid] to_reader
.model to_reader dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p)
BCODE code 0 V = v(o0) + 2*v(o1) + 4*v(o2) + 8*v(o3) + 16*v(o4) + 32*v(o5)
+ + 64*v(o6) + 128*v(o7) + 256*v(o8) + 512*v(o9)

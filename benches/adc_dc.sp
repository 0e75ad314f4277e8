PITSA eight DC inputs across +-0.85 V differential
.include $ROOT/blocks/comparator.sp
.include $ROOT/blocks/pitsa_core.sp
.include $ROOT/benches/converter.inc

* SUPPLIES
VDD vdd_source 0 pwl(0 0 20n {vdd})
RDD vdd_source vdd_wire 1
LDD vdd_wire vdd 1n
VREF vref_source 0 pwl(0 0 20n {vref})
RREF vref_source vref_wire 10
LREF vref_wire vref 1n

* RESET AND START
VRST rst_n 0 pwl(0 0 100n 0 101n {vdd})
VSTART start 0 pwl(0 0 20n {vdd})

* INPUTS
* Each step lands 2 ns after SAMPLE rises, so it settles within the window
.param vcm = 0.6
.param tsample = {10.5n + 4.5*tclk + 2n}
.param v0 = -0.85
.param v1 = -0.607143
.param v2 = -0.364286
.param v3 = -0.121429
.param v4 = 0.121429
.param v5 = 0.364286
.param v6 = 0.607143
.param v7 = 0.85
VINP inp_source 0 pwl(0 0 20n {vcm + v0/2}
+ {tsample + 12*tclk} {vcm + v0/2} {tsample + 12*tclk + 1n} {vcm + v1/2}
+ {tsample + 24*tclk} {vcm + v1/2} {tsample + 24*tclk + 1n} {vcm + v2/2}
+ {tsample + 36*tclk} {vcm + v2/2} {tsample + 36*tclk + 1n} {vcm + v3/2}
+ {tsample + 48*tclk} {vcm + v3/2} {tsample + 48*tclk + 1n} {vcm + v4/2}
+ {tsample + 60*tclk} {vcm + v4/2} {tsample + 60*tclk + 1n} {vcm + v5/2}
+ {tsample + 72*tclk} {vcm + v5/2} {tsample + 72*tclk + 1n} {vcm + v6/2}
+ {tsample + 84*tclk} {vcm + v6/2} {tsample + 84*tclk + 1n} {vcm + v7/2})
VINN inn_source 0 pwl(0 0 20n {vcm - v0/2}
+ {tsample + 12*tclk} {vcm - v0/2} {tsample + 12*tclk + 1n} {vcm - v1/2}
+ {tsample + 24*tclk} {vcm - v1/2} {tsample + 24*tclk + 1n} {vcm - v2/2}
+ {tsample + 36*tclk} {vcm - v2/2} {tsample + 36*tclk + 1n} {vcm - v3/2}
+ {tsample + 48*tclk} {vcm - v3/2} {tsample + 48*tclk + 1n} {vcm - v4/2}
+ {tsample + 60*tclk} {vcm - v4/2} {tsample + 60*tclk + 1n} {vcm - v5/2}
+ {tsample + 72*tclk} {vcm - v5/2} {tsample + 72*tclk + 1n} {vcm - v6/2}
+ {tsample + 84*tclk} {vcm - v6/2} {tsample + 84*tclk + 1n} {vcm - v7/2})
RINP inp_source inp 300
RINN inn_source inn 300

* READOUT
* A result is read 20 ns after VALID, while DOUT holds it
.param tread = {10.5n + 16.5*tclk + 20n}
.param tstop = {tread + 84*tclk + 5n}

.csparam tclk = {tclk}
.csparam tsample = {tsample}
.csparam tread = {tread}
.csparam tstop = {tstop}
.csparam vref = {vref}
.csparam vsupply = {vdd}
.csparam v0 = {v0}
.csparam v1 = {v1}
.csparam v2 = {v2}
.csparam v3 = {v3}
.csparam v4 = {v4}
.csparam v5 = {v5}
.csparam v6 = {v6}
.csparam v7 = {v7}

.option method=gear reltol=1e-4

.control
save v(code) v(valid) v(xcore.top_p) v(xcore.top_n) v(xcore.xl_p) v(xcore.xl_n) v(xcore.cmp_clk)
* ngspice cuts trtol from 7 to 1 for the d_cosim and bridge devices, which only
* shortens the analog steps. Back at 7, a run at tt took 40% less time, and its 80
* comparator residues moved by at most 0.018 LSB.
set xtrtol=7
tran 0.2n $&tstop 0 1n
if length(time) = 0
  quit 1
end

* EIGHT CODES
let codes = vector(8)
let index = 0
while index < 8
  let c = -1
  let tk = tread + index*12*tclk
  meas tran c find v(code) at=$&tk > /dev/null
  if c < 0
    echo "error: no code for input $&index"
    quit 1
  end
  let codes[index] = floor(c + 0.5)
  let index = index + 1
end

* CODES FOR THE ENDPOINT LINE
* endpoint.py reads them after the run
let code_0 = codes[0]
let code_1 = codes[1]
let code_2 = codes[2]
let code_3 = codes[3]
let code_4 = codes[4]
let code_5 = codes[5]
let code_6 = codes[6]
let code_7 = codes[7]
echo "$&v0 $&code_0" > codes.txt
echo "$&v1 $&code_1" >> codes.txt
echo "$&v2 $&code_2" >> codes.txt
echo "$&v3 $&code_3" >> codes.txt
echo "$&v4 $&code_4" >> codes.txt
echo "$&v5 $&code_5" >> codes.txt
echo "$&v6 $&code_6" >> codes.txt
echo "$&v7 $&code_7" >> codes.txt

* EXTREMES
let tfrom = tsample
let top_p_max = -99
let top_p_min = 99
let top_n_max = -99
let top_n_min = 99
let xl_p_max = -99
let xl_p_min = 99
let xl_n_max = -99
let xl_n_min = 99
meas tran top_p_max max v(xcore.top_p) from=$&tfrom to=$&tstop > /dev/null
meas tran top_p_min min v(xcore.top_p) from=$&tfrom to=$&tstop > /dev/null
meas tran top_n_max max v(xcore.top_n) from=$&tfrom to=$&tstop > /dev/null
meas tran top_n_min min v(xcore.top_n) from=$&tfrom to=$&tstop > /dev/null
meas tran xl_p_max max v(xcore.xl_p) from=$&tfrom to=$&tstop > /dev/null
meas tran xl_p_min min v(xcore.xl_p) from=$&tfrom to=$&tstop > /dev/null
meas tran xl_n_max max v(xcore.xl_n) from=$&tfrom to=$&tstop > /dev/null
meas tran xl_n_min min v(xcore.xl_n) from=$&tfrom to=$&tstop > /dev/null
if top_p_max < -9 | top_n_max < -9 | xl_p_max < -9 | xl_n_max < -9
  echo "error: an extreme was not measured"
  quit 1
end
if top_p_min > 9 | top_n_min > 9 | xl_p_min > 9 | xl_n_min > 9
  echo "error: an extreme was not measured"
  quit 1
end

* SAMPLED DIFFERENTIAL
* The first comparison of a conversion comes before any DAC move, so TOP_P - TOP_N
* there is the sample itself. It is held against the settled pin differential at
* both outer inputs.
let half_supply = vsupply/2
let top_difference = v(xcore.top_p) - v(xcore.top_n)
let sampled_error = vector(2)
let outer = 0
while outer < 2
  let rise = 1 + 70*outer
  let edge_time = -1
  let sampled = 1e9
  meas tran edge_time when v(xcore.cmp_clk)=$&half_supply rise=$&rise > /dev/null
  meas tran sampled find top_difference at=$&edge_time > /dev/null
  if edge_time < 0 | sampled > 1e8
    echo "error: sampled differential not measured"
    quit 1
  end
  if outer = 0
    let sampled_error[0] = (sampled - v0)/(2*vref/1024)
    let sampled_low_mv = 1000*sampled
  else
    let sampled_error[1] = (sampled - v7)/(2*vref/1024)
    let sampled_high_mv = 1000*sampled
  end
  let outer = outer + 1
end
let sampled_error_low = sampled_error[0]
let sampled_error_high = sampled_error[1]
let sampled_error_max = vecmax(abs(sampled_error))

echo "code_0 = $&code_0"
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
echo "code_3 = $&code_3"
echo "code_4 = $&code_4"
echo "code_5 = $&code_5"
echo "code_6 = $&code_6"
echo "code_7 = $&code_7"
echo "top_p_max_v = $&top_p_max"
echo "top_p_min_v = $&top_p_min"
echo "top_n_max_v = $&top_n_max"
echo "top_n_min_v = $&top_n_min"
echo "xl_p_max_v = $&xl_p_max"
echo "xl_p_min_v = $&xl_p_min"
echo "xl_n_max_v = $&xl_n_max"
echo "xl_n_min_v = $&xl_n_min"
echo "sampled_low_mv = $&sampled_low_mv"
echo "sampled_high_mv = $&sampled_high_mv"
echo "sampled_error_low_lsb = $&sampled_error_low"
echo "sampled_error_high_lsb = $&sampled_error_high"
echo "sampled_error_lsb = $&sampled_error_max"
let residue_expected = 80
.endc
.include $ROOT/benches/residue.inc
.end

* SMALLEST COMPARATOR RESIDUE
* Included after the deck's own control block, which sets residue_expected (the
* number of CMP_CLK rises in the run) and saves TOP, CMP_CLK and the supply.
* The LSB here is 2 VREF / 1024 at the pins. At the top plates a DAC step is
* about 3% smaller, so the printed margin is slightly conservative.
.control
let lsb_v = 2*vref/1024
let half_supply = vsupply/2
let top_difference = v(xcore.top_p) - v(xcore.top_n)
let residue_min = 1e9
let residue_edge = 0
echo "rise residue_v" > residues.txt
let rise = 1
while rise <= residue_expected
  let edge_time = -1
  meas tran edge_time when v(xcore.cmp_clk)=$&half_supply rise=$&rise > /dev/null
  if edge_time < 0
    echo "error: CMP_CLK rise $&rise of $&residue_expected not found"
    quit 1
  end
  let residue = 1e9
  meas tran residue find top_difference at=$&edge_time > /dev/null
  if residue > 1e8
    echo "error: no top-plate difference at CMP_CLK rise $&rise"
    quit 1
  end
  echo "$&rise $&residue" >> residues.txt
  if abs(residue) < residue_min
    let residue_min = abs(residue)
    let residue_edge = rise
  end
  let rise = rise + 1
end
let residue_min_lsb = residue_min/lsb_v
echo "residue_min_lsb = $&residue_min_lsb"
echo "residue_min_rise = $&residue_edge"
.endc

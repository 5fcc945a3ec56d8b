seg_out DC trim sweep, pull-up and pull-down alone, all 512 codes
* The trim sweep runner adds the corner header and the seg_out cell after the title line.

* supply and pad
Vsup vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Voff pad mid 0
Vmu pad padu 0
Vmd pad padd 0

* pull-up alone, data on and pull-down trim disabled
Xup 0 0 padu bu0 bu1 bu2 bu3 bu4 bu5 bu6 bu7 bu8 0 0 0 0 0 0 0 0 0 vdd 0 seg_out

* pull-down alone, data on and pull-up trim disabled
Xdn vdd vdd padd vdd vdd vdd vdd vdd vdd vdd vdd vdd bd0 bd1 bd2 bd3 bd4 bd5 bd6 bd7 bd8 vdd 0 seg_out

* trim bits, set by the sweep loop
Vbu0 bu0 0 0
Vbu1 bu1 0 0
Vbu2 bu2 0 0
Vbu3 bu3 0 0
Vbu4 bu4 0 0
Vbu5 bu5 0 0
Vbu6 bu6 0 0
Vbu7 bu7 0 0
Vbu8 bu8 0 0
Vbd0 bd0 0 0
Vbd1 bd1 0 0
Vbd2 bd2 0 0
Vbd3 bd3 0 0
Vbd4 bd4 0 0
Vbd5 bd5 0 0
Vbd6 bd6 0 0
Vbd7 bd7 0 0
Vbd8 bd8 0 0

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let vs = op1.supply
echo supply $&vs

* Vectors made by let live in the current plot, so we go back to the const plot
* before each let that must survive the next analysis.
let code = 0
while code < 512
  let b0 = floor(code/1) - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64) - 2*floor(code/128)
  let b7 = floor(code/128) - 2*floor(code/256)
  let b8 = floor(code/256) - 2*floor(code/512)
  alter vbu0 dc = vs*(1-b0)
  alter vbu1 dc = vs*(1-b1)
  alter vbu2 dc = vs*(1-b2)
  alter vbu3 dc = vs*(1-b3)
  alter vbu4 dc = vs*(1-b4)
  alter vbu5 dc = vs*(1-b5)
  alter vbu6 dc = vs*(1-b6)
  alter vbu7 dc = vs*(1-b7)
  alter vbu8 dc = vs*(1-b8)
  alter vbd0 dc = vs*b0
  alter vbd1 dc = vs*b1
  alter vbd2 dc = vs*b2
  alter vbd3 dc = vs*b3
  alter vbd4 dc = vs*b4
  alter vbd5 dc = vs*b5
  alter vbd6 dc = vs*b6
  alter vbd7 dc = vs*b7
  alter vbd8 dc = vs*b8
  dc voff -0.5 0.5 0.05
  let iu = -1e6*i(vmu)
  let id = 1e6*i(vmd)
  echo pullup $&code $&iu
  echo pulldown $&code $&id

  * transistor share of the dissipation with the pad at VDD/2
  * The runner writes the two poly sums from the cell's own resistors.
  op
  @POLY_SUMS@
  let pu_total = -0.5*vs*i(vmu)
  let pd_total = 0.5*vs*i(vmd)
  let pu_fet = 1 - pu_poly/pu_total
  let pd_fet = 1 - pd_poly/pd_total
  echo share $&code $&pu_fet $&pd_fet
  * Every analysis leaves a plot behind, and the loop slows down tenfold without this.
  setplot const
  destroy all
  let code = code + 1
end
echo done
quit
.endc

.end

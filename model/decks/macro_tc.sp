TOPAL output over temperature, the whole macro
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/topal_open.spice
.include @ROOT@/circuits/topal.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 pd_n 0 0 0 0 vref topal
Cload vref 0 10p

Vdrv vdrv 0 {vdd}
Vpd pd_in 0 0
Xdrv pd_in 0 0 vdrv vdrv pd_n sky130_fd_sc_hd__inv_1

.control
* each point from its own 200 us wake, then 20 us whose last 10 us show how far it still moves, as in the tc bench
optran 0 0 0 500n 200u 0
save v(vref) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.g)
* results stay in a plot of their own, since a value passed through a variable keeps only six digits
set curplot = new
set results = $curplot
let celsius = vector(@COUNT@) * @T_STEP@ + @T_START@
let vref = vector(@COUNT@)
let a = vector(@COUNT@)
let b = vector(@COUNT@)
let g = vector(@COUNT@)
let moved = vector(@COUNT@)
let k = 0
foreach temp_c @TEMPS@
  option temp=$temp_c
  tran 500n 20u 10u
  set point = $curplot
  let last = length(v(vref)) - 1
  let vref_end = v(vref)[last]
  let a_end = v(xdut.xcore.a)[last]
  let b_end = v(xdut.xcore.b)[last]
  let g_end = v(xdut.g)[last]
  let move = vecmax(v(vref)) - vecmin(v(vref))
  setplot $results
  let vref[k] = {$point}.vref_end
  let a[k] = {$point}.a_end
  let b[k] = {$point}.b_end
  let g[k] = {$point}.g_end
  let moved[k] = {$point}.move
  destroy $point
  let k = k + 1
end

setscale celsius
set wr_singlescale
set wr_vecnames
wrdata macro_tc.txt vref a b g moved
.endc
.end

* core_mismatch: bias and core at their operating points in both states, four temperatures

* Same instances, order, node names and numerics as the convert bench's
* operating-point deck, so that one seed draws the same die in both
.option gmin=1e-11 rshunt=1e12
vdda vdda 0 {vdd}
ven en 0 {vdd}
xbias vdda 0 en vbp vbpc vbn vbnc vcm bias
xcore vdda 0 en swap vbp vbpc vbel vbeh vdum core
vswap swap 0 0

.control
set num_threads=1
set numdgt=10
option reltol=1e-6
shell rm -f core_points.txt

* state A, SWAP low
foreach t 0 100 -40 125
  dc temp $t $t 1
  let temp = $t
  let vbel_a = v(vbel)
  let vbeh_a = v(vbeh)
  print temp vbel_a vbeh_a >> core_points.txt
end

* state B, SWAP on VDDA
let high = v(vdda)
alter vswap = high
foreach t 0 100 -40 125
  dc temp $t $t 1
  let temp = $t
  let vbel_b = v(vbel)
  let vbeh_b = v(vbeh)
  print temp vbel_b vbeh_b >> core_points.txt
end
shell $ROOT/benches/cputime.sh
.endc
.end

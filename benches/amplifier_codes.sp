pitmon amplifier output at each offset code

.param code=8
.include $ROOT/benches/amplifier_bench.inc

* start of each operating point, from the power-up run
.include $ROOT/benches/amplifier_seeds.inc

.control
set temperature = 25

* power-up at the temperature of the operating points
option temp=$temperature
save $seed_nodes
tran 1u 300u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end

* one operating point a code, each started from the power-up levels
setplot const
let code = 0
while code < 16
  set number = $&code
  alterparam code = $number
  reset
  option temp=$temperature reltol=1e-8 vntol=1e-10 abstol=1e-15
  op
  let output = v(ina_out)
  let input = v(e1) - v(e8)
  echo "amplifier_code $number $&output $&input"
  setplot const
  let code = code + 1
end
.endc
.end

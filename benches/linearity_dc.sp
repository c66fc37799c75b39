pitmon linearity, sensor core and amplifier

.param code=8
.include $ROOT/benches/amplifier_bench.inc

* start of each operating point, from the power-up run or the sweep before
.include $ROOT/benches/amplifier_seeds.inc

.control
* power-up at -40 C, since newton from the default start cycles in the op-amps' first stages
option temp=-40
save $seed_nodes
tran 1u 300u uic
let index = 1
foreach node $seed_nodes
  set name = $seed_names[$&index]
  let final = v($node)[length(v($node)) - 1]
  alterparam seed_$name = $&final
  let index = index + 1
end

* a temperature sweep solves every point afresh from the nodesets, so it runs in 10 C
* pieces, each started from the last point of the one before
set appendwrite
setplot const
let piece_start = -40
while piece_start le 125
  setplot const
  let piece_end = min(piece_start + 9, 125)
  reset
  * the output moves by less than reltol 1e-3 resolves from one point to the next
  option reltol=1e-8 vntol=1e-10 abstol=1e-15
  save $seed_nodes v(e1) v(e8)
  dc temp $&piece_start $&piece_end 1
  wrdata linearity_dc.dat v(ina_out)
  wrdata linearity_input.dat v(e1)-v(e8)
  let index = 1
  foreach node $seed_nodes
    set name = $seed_names[$&index]
    let final = v($node)[length(v($node)) - 1]
    alterparam seed_$name = $&final
    let index = index + 1
  end
  setplot const
  let piece_start = piece_end + 1
end
.endc
.end

* opamp_p input common-mode range and output swing
.include $ROOT/circuits/sensor_core.spice
.include $ROOT/circuits/opamp_p.spice
vdd vdd 0 {vdd}
iref iref 0 2u
rref iref 0 50meg
xcore vdd 0 iref e1 e8 vbp vbc sensor_core
vcm inp 0 dc 0.6
vset set 0 dc 0.3 ac 1
r1 set inn 500k
r2 inn out 500k
cl out 0 2p
xa vdd 0 vbp vbc inp inn out tail vdd opamp_p $SIZES
.control
set noaskquit
op
setplot const
let vddv = op1.v(vdd)
let vmid = 0.9

* input range, output held at vmid
let n = 45
let vc = vector(n)*0.025 + 0.05
let gc = vector(n)
let gh = vector(n)
let i = 0
while i < n
  alter vcm dc = vc[i]
  alter vset dc = 2*vc[i] - vmid
  ac dec 1 10 1e6
  let aol = db(abs(v(out)/(v(inp)-v(inn))))
  let gc[i] = aol[0]
  let gh[i] = aol[5]
  let i = i + 1
end
* the range is the window around the best point where the 10 hz gain stays at or above
* 80 db and the 1 mhz gain, which tracks the tail current, within 3 db of its best
let gmin_icmr = 80
let gpk = vecmax(gc)
let ipk = -1
let hpk = -1000
let i = 0
while i < n
  if gc[i] >= gmin_icmr
    if gh[i] > hpk
      let hpk = gh[i]
      let ipk = i
    end
  end
  let i = i + 1
end
if ipk >= 0
  let lo = ipk
  while lo > 0
    if gc[lo-1] < gmin_icmr
      break
    end
    if gh[lo-1] < hpk - 3
      break
    end
    let lo = lo - 1
  end
  let hi = ipk
  while hi < n-1
    if gc[hi+1] < gmin_icmr
      break
    end
    if gh[hi+1] < hpk - 3
      break
    end
    let hi = hi + 1
  end
  let icmr_low_v = vc[lo]
  let icmr_high_v = vc[hi]
  print icmr_low_v icmr_high_v
end
let icmr_peak_gain_db = gpk
print icmr_peak_gain_db

* output swing, inp at 0.6 v
alter vcm dc = 0.6
setplot const
* the top of the required range is off the grid, so it gets its own point
let gt = vector(2)
alter vset dc = 1.2 - (vddv - 0.15)
op
ac dec 1 10 100
let aol = db(abs(v(out)/(v(inp)-v(inn))))
let gt[0] = aol[0]
setplot const
let m = 36
let vo = vector(m)*0.05 + 0.05
let go = vector(m)
let i = 0
while i < m
  alter vset dc = 1.2 - vo[i]
  op
  let vo[i] = v(out)
  ac dec 1 10 100
  let aol = db(abs(v(out)/(v(inp)-v(inn))))
  let go[i] = aol[0]
  let i = i + 1
end
let imid = 11
let lo = imid
while lo > 0
  if go[lo-1] < 80
    break
  end
  let lo = lo - 1
end
let hi = imid
while hi < m-1
  if go[hi+1] < 80
    break
  end
  let hi = hi + 1
end
let swing_low_v = vo[lo]
let swing_high_v = vo[hi]
let gmin = 1000
let i = 0
while i < m
  if vo[i] >= 0.299
    if vo[i] <= vddv - 0.149
      if go[i] < gmin
        let gmin = go[i]
      end
    end
  end
  let i = i + 1
end
if gt[0] < gmin
  let gmin = gt[0]
end
let gain_db_min = gmin
let gain_db_top = gt[0]
print swing_low_v swing_high_v gain_db_min gain_db_top
.endc
.end

tayra-stack leg table: one pull-up and one pull-down leg against code, then the seven-leg driver

* supplies and static controls
vq vddq 0 {vdd}
vs vss 0 0
vlo lo 0 0
vhi hi 0 {vdd}

* shared code of the single legs
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* single legs, pad held at 0.5 vddq
xlegpu padu lo c0 c1 c2 c3 c4 c5 hi vddq vss tx_leg_pu
xlegpd padd hi c0 c1 c2 c3 c4 c5 hi vddq vss tx_leg_pd
vpadu padu 0 {0.5*vdd}
vpadd padd 0 {0.5*vdd}

* driver codes, set once the legs are measured
vu0 u0 0 0
vu1 u1 0 0
vu2 u2 0 0
vu3 u3 0 0
vu4 u4 0 0
vu5 u5 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

* driver with its pull-ups on, and one with its pull-downs on
xdrvpu pad7u lo lo u0 u1 u2 u3 u4 u5 d0 d1 d2 d3 d4 d5
+ hi hi hi hi hi hi hi vddq vss tx_drv
xdrvpd pad7d hi hi u0 u1 u2 u3 u4 u5 d0 d1 d2 d3 d4 d5
+ hi hi hi hi hi hi hi vddq vss tx_drv
vpad7u pad7u 0 {0.5*vdd}
vpad7d pad7d 0 {0.5*vdd}

* sparse takes about 9 s an op with both drivers in the circuit, klu under 1 s
.option klu

.control
set wr_singlescale
set wr_vecnames
let supply = 0
let pu_table = vector(64)
let pd_table = vector(64)
let bit = vector(6)
let level = 0
let k = 0
let b = 0
let pu_pick = -1
let pd_pick = -1
let pu_best = 0
let pd_best = 0
let share = vector(3)
let share[0] = 0.2
let share[1] = 0.5
let share[2] = 0.8
let pu_drv = vector(3)
let pd_drv = vector(3)
let figure = 0

op
let supply = v(vddq)
destroy all

* sweep the code of the single legs
while k < 64
  let b = 0
  while b < 6
    let bit[b] = floor(k / 2^b) - 2 * floor(k / 2^(b + 1))
    let b = b + 1
  end
  let level = bit[0] * supply
  alter vc0 dc = $&level
  let level = bit[1] * supply
  alter vc1 dc = $&level
  let level = bit[2] * supply
  alter vc2 dc = $&level
  let level = bit[3] * supply
  alter vc3 dc = $&level
  let level = bit[4] * supply
  alter vc4 dc = $&level
  let level = bit[5] * supply
  alter vc5 dc = $&level
  op
  let pu_table[k] = 0.5 * supply / i(vpadu)
  let pd_table[k] = -0.5 * supply / i(vpadd)
  destroy all
  let k = k + 1
end

* zq rule: pull-up keeps the stronger code, pull-down the weaker
let k = 0
while k < 64
  if pu_table[k] <= 240
    if pu_table[k] > pu_best
      let pu_best = pu_table[k]
      let pu_pick = k
    end
  end
  if pd_table[k] >= 240
    if pd_pick < 0
      let pd_best = pd_table[k]
      let pd_pick = k
    end
    if pd_table[k] < pd_best
      let pd_best = pd_table[k]
      let pd_pick = k
    end
  end
  let k = k + 1
end

* driver at the picked codes, pad at 0.2, 0.5 and 0.8 vddq
if pu_pick >= 0
  if pd_pick >= 0
    let b = 0
    while b < 6
      let bit[b] = floor(pu_pick / 2^b) - 2 * floor(pu_pick / 2^(b + 1))
      let b = b + 1
    end
    let level = bit[0] * supply
    alter vu0 dc = $&level
    let level = bit[1] * supply
    alter vu1 dc = $&level
    let level = bit[2] * supply
    alter vu2 dc = $&level
    let level = bit[3] * supply
    alter vu3 dc = $&level
    let level = bit[4] * supply
    alter vu4 dc = $&level
    let level = bit[5] * supply
    alter vu5 dc = $&level
    let b = 0
    while b < 6
      let bit[b] = floor(pd_pick / 2^b) - 2 * floor(pd_pick / 2^(b + 1))
      let b = b + 1
    end
    let level = bit[0] * supply
    alter vd0 dc = $&level
    let level = bit[1] * supply
    alter vd1 dc = $&level
    let level = bit[2] * supply
    alter vd2 dc = $&level
    let level = bit[3] * supply
    alter vd3 dc = $&level
    let level = bit[4] * supply
    alter vd4 dc = $&level
    let level = bit[5] * supply
    alter vd5 dc = $&level
    let k = 0
    while k < 3
      let level = share[k] * supply
      alter vpad7u dc = $&level
      alter vpad7d dc = $&level
      op
      let pu_drv[k] = (1 - share[k]) * supply / i(vpad7u)
      let pd_drv[k] = -share[k] * supply / i(vpad7d)
      destroy all
      let k = k + 1
    end
    let figure = pu_drv[0]
    echo "pu_ohm_drv_20 = $&figure"
    let figure = pu_drv[1]
    echo "pu_ohm_drv = $&figure"
    let figure = pu_drv[2]
    echo "pu_ohm_drv_80 = $&figure"
    let figure = pd_drv[0]
    echo "pd_ohm_drv_20 = $&figure"
    let figure = pd_drv[1]
    echo "pd_ohm_drv = $&figure"
    let figure = pd_drv[2]
    echo "pd_ohm_drv_80 = $&figure"
  end
end

* tables for the post tool
setplot new
let code = vector(64)
let pu_ohm = vector(64)
let pd_ohm = vector(64)
let k = 0
while k < 64
  let pu_ohm[k] = const.pu_table[k]
  let pd_ohm[k] = const.pd_table[k]
  let k = k + 1
end
setscale code
wrdata leg_table.dat pu_ohm pd_ohm
let drv_code = vector(1)
let pu_code = vector(1)
let pd_code = vector(1)
let pu_code[0] = const.pu_pick
let pd_code[0] = const.pd_pick
setscale drv_code
wrdata drv_codes.dat pu_code pd_code
.endc

.end

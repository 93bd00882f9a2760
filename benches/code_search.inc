* BEST CODE AT 62.5 GHZ
* Included within a .control section. The deck holds the code in the parameter code, drives
* rf_in with ac 1 behind 50 ohm and loads rf_out with 50 ohm, so that 2*v(rf_out) is S21.
* The gains are left in const.center and the code with the highest gain in const.best.
let center = vector(16)
set n = 0
while $n < 16
  alterparam code = $n
  reset
  ac lin 1 62.5e9 62.5e9
  let g = db(2*v(rf_out))
  let const.center[$n] = g
  destroy
  let n = $n + 1
  set n = "$&n"
end
setplot const

let best = 0
let j = 1
while j < 16
  if center[j] > center[best]
    let best = j
  end
  let j = j + 1
end

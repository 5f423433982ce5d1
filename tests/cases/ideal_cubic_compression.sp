* ideal cubic i = g1 v + g3 v^3 (g1 = 5 mS, g3 = -0.04 A/V^3) read as benches/model_rf.sp reads compression
.param amp=0.1
v1 a 0 sin(0 {amp} 2.54e9)
b1 0 out i = 5m*v(a) - 0.04*v(a)*v(a)*v(a)
vmon out 0 0
.control
foreach amplitude 0.02 0.1
  alterparam amp = $amplitude
  reset
  tran 5p 11.88n 0 5p
  let window = 20 / 2.54e9
  let c = i(vmon) * cos(2 * pi * 2.54e9 * time)
  let s = i(vmon) * sin(2 * pi * 2.54e9 * time)
  meas tran ci integ c from=4n to=11.874n
  meas tran si integ s from=4n to=11.874n
  let fundamental = 2 * sqrt(ci^2 + si^2) / window
  echo "compression $amplitude $&fundamental"
  destroy all
end
.endc
.end

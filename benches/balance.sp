* touchrx core: balance trim range and step of CCII B

* supplies and termination
Vdd vdd 0 {vdd}
Vss vss 0 0
Vy y 0 {0.58*vdd}
Ibias ib 0 10u
Vzp zp 0 {0.3*vdd}
Vzn zn 0 {0.3*vdd}

* balance code, set by the loop below
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 {vdd}
Rbit0 bit0 bal0 1k
Rbit1 bit1 bal1 1k
Rbit2 bit2 bal2 1k
Rbit3 bit3 bal3 1k
Rbit4 bit4 bal4 1k

* both conveyors sensed
Vsense sense 0 {vdd}
Rsa sense sa 1k
Rsb sense sb 1k

* electrodes
Vtxa txa 0 0 ac 1
Vtxb txb 0 0 ac 0
Rela txa ela 2k
Cela ela xa 53p
Relb txb elb 2k
Celb elb xb 53p

XDUT vdd vss xa xb y ib bal0 bal1 bal2 bal3 bal4 sa sb zp zn core

.control
setplot const
let vhigh = 0
let gain_a = 0
let rel = vector(32)
op
let const.vhigh[0] = v(vdd)

* reference: CCII A at its fixed code 16, differential Z current
ac lin 1 1e6 1e6
let const.gain_a[0] = mag((i(vzp) - i(vzn)) / ((v(txa) - v(ela)) / 2k))
alter vtxa ac = 0
alter vtxb ac = 1

* sweep the code of CCII B
setplot const
let code = 0
while code < 32
  alter vbit0 dc = vhigh * (code - 2 * floor(code / 2))
  alter vbit1 dc = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  alter vbit2 dc = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  alter vbit3 dc = vhigh * (floor(code / 8) - 2 * floor(code / 16))
  alter vbit4 dc = vhigh * floor(code / 16)
  ac lin 1 1e6 1e6
  let gain_b = mag((i(vzp) - i(vzn)) / ((v(txb) - v(elb)) / 2k))
  let const.rel[const.code] = 100 * (gain_b / const.gain_a - 1)
  setplot const
  let code = code + 1
end

* steps between adjacent codes
let step_max = rel[1] - rel[0]
let step_min = step_max
let code = 1
while code < 31
  let step = rel[code + 1] - rel[code]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
let lo = rel[0]
let hi = rel[31]
let mid = rel[16]
echo "range_lo_pct = $&lo"
echo "range_hi_pct = $&hi"
echo "nominal_pct = $&mid"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
print rel
.endc
.end

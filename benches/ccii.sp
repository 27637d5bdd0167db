* touchrx core: CCII current gain, core current and X impedance

* supplies and termination
Vdd vdd 0 {vdd}
Vss vss 0 0
Vy y 0 {0.58*vdd}
Ibias ib 0 10u
Vzp zp 0 {0.3*vdd}
Vzn zn 0 {0.3*vdd}

* balance code 16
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
Vtxa txa 0 0 ac 0
Vtxb txb 0 0 ac 0
Rela txa ela 2k
Cela ela xa 53p
Relb txb elb 2k
Celb elb xb 53p
Iinja 0 xa 0 ac 0
Iinjb 0 xb 0 ac 0

XDUT vdd vss xa xb y ib bal0 bal1 bal2 bal3 bal4 sa sb zp zn core

.control
op
let core = -i(vdd) * 1e6
echo "core_ua = $&core"

* current gain, electrode A driven
alter vtxa ac = 1
ac lin 1 1e6 1e6
let ixa = (v(txa) - v(ela)) / 2k
let ga_zp = mag(i(vzp) / ixa)
let ga_zn = mag(i(vzn) / ixa)
echo "gain_a_zp = $&ga_zp"
echo "gain_a_zn = $&ga_zn"
set gain_a_zp = $&ga_zp
set gain_a_zn = $&ga_zn

* current gain, electrode B driven
alter vtxa ac = 0
alter vtxb ac = 1
ac lin 1 1e6 1e6
let ixb = (v(txb) - v(elb)) / 2k
let gb_zp = mag(i(vzp) / ixb)
let gb_zn = mag(i(vzn) / ixb)
echo "gain_b_zp = $&gb_zp"
echo "gain_b_zn = $&gb_zn"
let gains = vector(4)
let gains[0] = $gain_a_zp
let gains[1] = $gain_a_zn
let gains[2] = gb_zp
let gains[3] = gb_zn
let gain_min = vecmin(gains)
let gain_max = vecmax(gains)
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
alter vtxb ac = 0

* X impedance: own electrode removed, the other on a quiet source
alter rela = 1e12
alter iinja ac = 1
ac lin 1 1.6e6 1.6e6
let zxa = mag(v(xa))
echo "zx_a_ohm = $&zxa"
set zx_a = $&zxa
alter rela = 2k
alter iinja ac = 0
alter relb = 1e12
alter iinjb ac = 1
ac lin 1 1.6e6 1.6e6
let zxb = mag(v(xb))
echo "zx_b_ohm = $&zxb"
let zx = zxb
if $zx_a > zxb
  let zx = $zx_a
end
echo "zx_ohm = $&zx"
.endc
.end

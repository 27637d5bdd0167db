* touchrx core: second harmonic of the Z currents for a sine current into X of conveyor A
* The bench sources are those of ccii.sp. The 2nd harmonic of the two output devices'
* currents is the same (their difference is the pure sine), so what reaches zp - zn at
* 2.4 MHz is the gain difference between the copies through PMOS mirrors (output NMOS
* current, Z+ by MPKPA and Z- by MNZIA) and through NMOS mirrors (output PMOS current, Z+ by
* MNKPA and Z- by MPKIA).

* supplies and termination
Vdd vdd 0 {vdd}
Vss vss 0 0
Vy y 0 {0.58*vdd}
Ibias ib 0 10u
Vzp zp 0 {0.3*vdd}
Vzn zn 0 {0.3*vdd}

* balance code 16, both conveyors sensed
Vbit4 bal4 0 {vdd}
Vbit0 bal0 0 0
Vbit1 bal1 0 0
Vbit2 bal2 0 0
Vbit3 bal3 0 0
Vsense sense 0 {vdd}
Rsa sense sa 1k
Rsb sense sb 1k

* 60 uA peak at 1.2 MHz into xa, near the peak electrode current; both electrodes on quiet sources
Rela 0 ela 2k
Cela ela xa 53p
Relb 0 elb 2k
Celb elb xb 53p
Iinja 0 xa sin(0 60u 1.2Meg)

XDUT vdd vss xa xb y ib bal0 bal1 bal2 bal3 bal4 sa sb zp zn core

.control
save vzp#branch vzn#branch
tran 1n 8.3333333u 4.1666667u 1n
linearize
let idiff = i(vzp) - i(vzn)
let w = 2 * pi * 1.2e6 * time
let c1 = 2 * mean(idiff * cos(w))
let s1 = 2 * mean(idiff * sin(w))
let c2 = 2 * mean(idiff * cos(2 * w))
let s2 = 2 * mean(idiff * sin(2 * w))
let hd2_pct = 100 * sqrt(c2^2 + s2^2) / sqrt(c1^2 + s1^2)
let hd2_db = 20 * log10(hd2_pct / 100)
echo "hd2_pct = $&hd2_pct"
echo "hd2_db = $&hd2_db"
.endc
.end

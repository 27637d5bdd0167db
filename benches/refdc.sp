* refdc: reference alone, bias current over the trim codes, divider ratios, supply and off current

* supply through 1 ohm, loads on their own supply so that vdd carries the reference current only
vsupply supply 0 {vdd}
rsupply supply vdd 1
vload vload 0 {vdd}

* en rises at 1 us, falls at 84 us
ven enable 0 dc {vdd} PWL(0 0 1u 0 1.001u {vdd} 84u {vdd} 84.001u 0)
ren enable en 1k

* trim: code 7 while the reference starts, then codes 0 to 15 for 4 us each from 20 us
vbit0 bit0 0 dc {vdd} PWL(0u {vdd} 20u {vdd} 20.001u 0 24u 0 24.001u {vdd} 28u {vdd} 28.001u 0 32u 0 32.001u {vdd} 36u {vdd} 36.001u 0 40u 0 40.001u {vdd} 44u {vdd} 44.001u 0 48u 0 48.001u {vdd} 52u {vdd} 52.001u 0 56u 0 56.001u {vdd} 60u {vdd} 60.001u 0 64u 0 64.001u {vdd} 68u {vdd} 68.001u 0 72u 0 72.001u {vdd} 76u {vdd} 76.001u 0 80u 0 80.001u {vdd})
vbit1 bit1 0 dc {vdd} PWL(0u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd} 36u {vdd} 36.001u 0 44u 0 44.001u {vdd} 52u {vdd} 52.001u 0 60u 0 60.001u {vdd} 68u {vdd} 68.001u 0 76u 0 76.001u {vdd})
vbit2 bit2 0 dc {vdd} PWL(0u {vdd} 20u {vdd} 20.001u 0 36u 0 36.001u {vdd} 52u {vdd} 52.001u 0 68u 0 68.001u {vdd})
vbit3 bit3 0 dc 0 PWL(0u 0 52u 0 52.001u {vdd} 84u {vdd} 84.001u 0)
rbit0 bit0 bt0 1k
rbit1 bit1 bt1 1k
rbit2 bit2 bt2 1k
rbit3 bit3 bt3 1k

* monitor pin held at 0.9 V
vmon mon 0 0.9

* block inputs as lvt PMOS diodes near vdd - 0.6 V
xlcore ib_core ib_core vload vload sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xltia ib_tia ib_tia vload vload sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xlbuf ib_buf ib_buf vload vload sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

xdut vdd 0 en bt0 bt1 bt2 bt3 mon ib_core ib_tia ib_buf vref vcm ref

* gear integration, because trapezoidal ringing shows up in the current of vmon
.option method=gear

.control
save v(vdd) v(vref) v(vcm) i(vmon) i(vsupply)

* the production trim reads the monitor current from an operating point, so code 7 is
* also read that way and held against the settled transient
op
let ibias_op = -1e6 * i(vmon)
set ibias_op_value = $&ibias_op

* The operating point sees en at its dc level, high. vref settles in about 0.8 ms, so the
* divider ratios are read here and not from the transient.
let vref_ratio = v(vref) / v(vdd)
let vcm_ratio = v(vcm) / v(vdd)
set vref_ratio_value = $&vref_ratio
set vcm_ratio_value = $&vcm_ratio

tran 10n 94u 0 20n

* code 7 after start-up
meas tran mon7 avg i(vmon) from=15u to=19u

meas tran supply7 avg i(vsupply) from=50.5u to=51.9u

* codes 0 to 15, each from 2.5 us to 3.9 us after its change
meas tran code0 avg i(vmon) from=22.5u to=23.9u
meas tran code1 avg i(vmon) from=26.5u to=27.9u
meas tran code2 avg i(vmon) from=30.5u to=31.9u
meas tran code3 avg i(vmon) from=34.5u to=35.9u
meas tran code4 avg i(vmon) from=38.5u to=39.9u
meas tran code5 avg i(vmon) from=42.5u to=43.9u
meas tran code6 avg i(vmon) from=46.5u to=47.9u
meas tran code7 avg i(vmon) from=50.5u to=51.9u
meas tran code8 avg i(vmon) from=54.5u to=55.9u
meas tran code9 avg i(vmon) from=58.5u to=59.9u
meas tran code10 avg i(vmon) from=62.5u to=63.9u
meas tran code11 avg i(vmon) from=66.5u to=67.9u
meas tran code12 avg i(vmon) from=70.5u to=71.9u
meas tran code13 avg i(vmon) from=74.5u to=75.9u
meas tran code14 avg i(vmon) from=78.5u to=79.9u
meas tran code15 avg i(vmon) from=82.5u to=83.9u

* en low
meas tran monoff avg i(vmon) from=90u to=94u

let codes = vector(16)
let codes[0] = code0
let codes[1] = code1
let codes[2] = code2
let codes[3] = code3
let codes[4] = code4
let codes[5] = code5
let codes[6] = code6
let codes[7] = code7
let codes[8] = code8
let codes[9] = code9
let codes[10] = code10
let codes[11] = code11
let codes[12] = code12
let codes[13] = code13
let codes[14] = code14
let codes[15] = code15
let steps = 100 * (codes[1,15] - codes[0,14]) / code7
let step_max = vecmax(steps)
let step_min = vecmin(steps)

let ibias_ua = -1e6 * mon7
let op_error_pct = 100 * abs($ibias_op_value - ibias_ua) / ibias_ua
let ibias_min_ua = -1e6 * code0
let ibias_max_ua = -1e6 * code15
let vref_ratio = $vref_ratio_value
let vcm_ratio = $vcm_ratio_value
let ref_supply_ua = -1e6 * supply7
let off_na = abs(1e9 * monoff)

echo "ibias_ua = $&ibias_ua"
echo "op_error_pct = $&op_error_pct"
echo "ibias_min_ua = $&ibias_min_ua"
echo "ibias_max_ua = $&ibias_max_ua"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "vref_ratio = $&vref_ratio"
echo "vcm_ratio = $&vcm_ratio"
echo "ref_supply_ua = $&ref_supply_ua"
echo "off_na = $&off_na"
.endc
.end

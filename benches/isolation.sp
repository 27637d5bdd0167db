touchrx isolation: one conveyor off, its electrode driven alone against the other electrode driven alone, at 1 MHz
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice

vtxa txa 0 dc 0 ac 0
vtxb txb 0 dc 0 ac 0
xela txa rxa electrode
xelb txb rxb electrode

.control
* sense_code 1: B off, so TX B alone must stay far below TX A alone
alterparam sense_code=1
reset
save outp outn
alter @vtxa[acmag] = 1
ac lin 1 1Meg 1Meg
let on_a = mag(v(outp) - v(outn))
set on_a = $&on_a
alter @vtxa[acmag] = 0
alter @vtxb[acmag] = 1
ac lin 1 1Meg 1Meg
let off_b = mag(v(outp) - v(outn))
let on_a = $on_a
let isolation_b = 20 * log10(on_a / off_b)
set isolation_b = $&isolation_b

* sense_code 2: A off
alterparam sense_code=2
reset
save outp outn
alter @vtxb[acmag] = 1
ac lin 1 1Meg 1Meg
let on_b = mag(v(outp) - v(outn))
set on_b = $&on_b
alter @vtxb[acmag] = 0
alter @vtxa[acmag] = 1
ac lin 1 1Meg 1Meg
let off_a = mag(v(outp) - v(outn))
let on_b = $on_b
let isolation_a = 20 * log10(on_b / off_a)

let isolation_b = $isolation_b
let isolation_db = isolation_a * (isolation_a le isolation_b) + isolation_b * (isolation_b lt isolation_a)
echo "isolation_b_db = $&isolation_b"
echo "isolation_a_db = $&isolation_a"
echo "isolation_db = $&isolation_db"
.endc
.end

touchrx xfollow: X follower response to an AC source in series between vref and both Y inputs
.include benches/include/panel.spice
.include benches/include/bias.spice

* leaf cells wired as in touchrx, with the source between vref and y
vsupply supply 0 {vdd}
rsupply supply vdd 1
xref vdd 0 en bt0 bt1 bt2 bt3 mon ib_core ib_tia ib_buf vref vcm ref
xcore vdd 0 rxa rxb y ib_core bl0 bl1 bl2 bl3 bl4 sa sb zp zn core
xtia vdd 0 zp zn tiap tian vcm ib_tia settle g0 g1 tia
xbuf vdd 0 tiap tian outp outn ib_buf buf
vy vref y dc 0 ac 1
vmon mon 0 0.9
xsamplep outp 0 sampler
xsamplen outn 0 sampler

* static pins: bias_trim from the bias search, balance 16, gain 0, both conveyors sensed, en high, settle low
.param bias_code=7
.func codebit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
ren en_level en 1k
ven en_level 0 {vdd}
rsettle settle 0 1k
rg0 g0 0 1k
rg1 g1 0 1k
vbt0 bt0_drive 0 {vdd * codebit(bias_code, 0)}
rbt0 bt0_drive bt0 1k
vbt1 bt1_drive 0 {vdd * codebit(bias_code, 1)}
rbt1 bt1_drive bt1 1k
vbt2 bt2_drive 0 {vdd * codebit(bias_code, 2)}
rbt2 bt2_drive bt2 1k
vbt3 bt3_drive 0 {vdd * codebit(bias_code, 3)}
rbt3 bt3_drive bt3 1k
rbl0 bl0 0 1k
rbl1 bl1 0 1k
rbl2 bl2 0 1k
rbl3 bl3 0 1k
rbl4 bl4 vdd 1k
rsa sa vdd 1k
rsb sb vdd 1k

* networks on quiet sources with panel = 1; with panel = 0 a 1e15 ohm series arm leaves them open
rela 0 mida {panel == 1 ? 2k : 1e15}
cela mida rxa 53p
relb 0 midb {panel == 1 ? 2k : 1e15}
celb midb rxb 53p

.control
save rxa rxb y
ac dec 50 10k 200Meg
let gain_a = vecmax(vdb(rxa) - vdb(y))
let gain_b = vecmax(vdb(rxb) - vdb(y))
let peaking_db = gain_a * (gain_a ge gain_b) + gain_b * (gain_b gt gain_a)
echo "peaking_a_db = $&gain_a"
echo "peaking_b_db = $&gain_b"
echo "peaking_db = $&peaking_db"
.endc
.end

touchrx xfollow: X follower response to an AC source in series between vref and both Y inputs
.include benches/include/panel.spice

* leaf cells wired as in touchrx, with the source between vref and y
vsupply supply 0 {vdd}
rsupply supply vdd 1
xref vdd 0 en bt0 bt1 bt2 bt3 mon ib_core ib_tia ib_buf vref vcm ref
xcore vdd 0 rxa rxb y ib_core bl0 bl1 bl2 bl3 bl4 sa sb zp zn core
xtia vdd 0 zp zn tiap tian vcm ib_tia settle tia
xbuf vdd 0 tiap tian outp outn ib_buf buf
vy vref y dc 0 ac 1
vmon mon 0 0.9
xsamplep outp 0 sampler
xsamplen outn 0 sampler

* static pins at nominal codes: bias 7, balance 16, both conveyors sensed, en high, settle low
ren en_level en 1k
ven en_level 0 {vdd}
rsettle settle 0 1k
rbt0 bt0 vdd 1k
rbt1 bt1 vdd 1k
rbt2 bt2 vdd 1k
rbt3 bt3 0 1k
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

touchrx zx: 1 A AC into one X pin with its network removed, the other network on a quiet source
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice

vtxa txa 0 0
vtxb txb 0 0
rela txa mida 2k
cela mida rxa 53p
relb txb midb 2k
celb midb rxb 53p
iza 0 rxa dc 0 ac 1
izb 0 rxb dc 0 ac 0

.control
save rxa rxb
alter rela = 1e15
ac lin 1 1.6Meg 1.6Meg
let zx_a = mag(v(rxa))
set zx_a = $&zx_a
alter rela = 2k
alter relb = 1e15
alter @iza[acmag] = 0
alter @izb[acmag] = 1
ac lin 1 1.6Meg 1.6Meg
let zx_b = mag(v(rxb))
let zx_a = $zx_a
let zx = zx_a * (zx_a ge zx_b) + zx_b * (zx_b gt zx_a)
echo "zx_a_ohm = $&zx_a"
echo "zx_b_ohm = $&zx_b"
echo "zx_ohm = $&zx"
.endc
.end

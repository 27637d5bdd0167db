* tiadc: tia alone into the buffer, transimpedance band, output common mode, supply current and noise

* supplies, the buffer on its own so that vsupply carries the tia current only
vsupply vdd 0 {vdd}
vload vload 0 {vdd}
vcm vcm 0 {0.3 * vdd}
iib ib 0 10u
vsettle settle_drive 0 0
rsettle settle_drive settle 1k

* gain pins through 1 kohm, bit 0 on g0
.param gain_code=0
.func codebit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
vg0 g0_drive 0 {vdd * codebit(gain_code, 0)}
rg0 g0_drive g0 1k
vg1 g1_drive 0 {vdd * codebit(gain_code, 1)}
rg1 g1_drive g1 1k

* 1 A AC into inp and out of inn, with the Z mirror outputs as 1 pF each
iin inn inp dc 0 ac 1
cinp inp 0 1p
cinn inn 0 1p

xdut vdd 0 inp inn outp outn vcm ib settle g0 g1 tia

* buffer and sampling loads
iibuf ibuf 0 10u
xbuf vload 0 outp outn bufp bufn ibuf buf
rsamplep bufp samplep 250
csamplep samplep 0 2p
rsamplen bufn samplen 250
csamplen samplen 0 2p

* KLU breaks .noise
.options sparse

.control
save vdd outp outn bufp bufn vsupply#branch
op
let vocm = (v(outp) + v(outn)) / 2
let tia_ua = -i(vsupply) * 1e6
echo "vocm_v = $&vocm"
echo "tia_ua = $&tia_ua"
let level = v(vdd)
set settle_level = $&level

ac dec 100 1k 100Meg
let zt = mag(v(outp) - v(outn))
let ztbuf = mag(v(bufp) - v(bufn))
meas ac zt_1mhz find zt at=1Meg
meas ac ztbuf_1mhz find ztbuf at=1Meg
meas ac zt_500k find zt at=500k
meas ac zt_1k find zt at=1k
set zt_1k_value = $&zt_1k
meas ac zt_max max zt from=50k to=1.65Meg
meas ac zt_min min zt from=50k to=1.65Meg
let edge = zt_500k / sqrt(2)
meas ac hp_f3db when zt=edge rise=1
meas ac lp_f3db when zt=edge fall=1 from=500k
let ripple_db = 20 * log10(zt_max / zt_min)
let hp_f3db_khz = hp_f3db / 1e3
let lp_f3db_mhz = lp_f3db / 1e6
echo "zt_1mhz_ohm = $&zt_1mhz"
echo "ztbuf_1mhz_ohm = $&ztbuf_1mhz"
echo "hp_f3db_khz = $&hp_f3db_khz"
echo "lp_f3db_mhz = $&lp_f3db_mhz"
echo "ripple_db = $&ripple_db"

save all
noise v(outp, outn) iin lin 1 1Meg 1Meg
setplot noise1
let in_pa = inoise_spectrum * 1e12

echo "in_pa = $&in_pa"

* settle high shorts the servo capacitors, which lifts the 1 kHz transimpedance to near mid-band
alter vsettle dc = $settle_level
ac lin 1 1k 1k
let zt_settle = mag(v(outp) - v(outn))
let settle_db = 20 * log10(zt_settle / $zt_1k_value)
echo "settle_db = $&settle_db"
.endc
.end

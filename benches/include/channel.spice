* The channel in its bench surroundings: pins, monitor hold and sampling loads.
* The deck drives supply and en_drive, usually through benches/include/powered.spice.

.include spice/touchrx.spice
.include benches/include/panel.spice

.param bias_code=7 bal_code=16 sense_code=3 gain_code=0
.func codebit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}

rsupply supply vdd 1

xdut vdd 0 rxa rxb outp outn mon en settle
+ bt3 bt2 bt1 bt0 bl4 bl3 bl2 bl1 bl0 sa sb g1 g0 touchrx

* ibias_mon held at 0.9 V
vmon mon 0 0.9

* sampling loads
xsamplep outp 0 sampler
xsamplen outn 0 sampler

* digital pins through 1 kohm
ren en_drive en 1k
vsettle settle_drive 0 0
rsettle settle_drive settle 1k
vbt0 bt0_drive 0 {vdd * codebit(bias_code, 0)}
rbt0 bt0_drive bt0 1k
vbt1 bt1_drive 0 {vdd * codebit(bias_code, 1)}
rbt1 bt1_drive bt1 1k
vbt2 bt2_drive 0 {vdd * codebit(bias_code, 2)}
rbt2 bt2_drive bt2 1k
vbt3 bt3_drive 0 {vdd * codebit(bias_code, 3)}
rbt3 bt3_drive bt3 1k
vbl0 bl0_drive 0 {vdd * codebit(bal_code, 0)}
rbl0 bl0_drive bl0 1k
vbl1 bl1_drive 0 {vdd * codebit(bal_code, 1)}
rbl1 bl1_drive bl1 1k
vbl2 bl2_drive 0 {vdd * codebit(bal_code, 2)}
rbl2 bl2_drive bl2 1k
vbl3 bl3_drive 0 {vdd * codebit(bal_code, 3)}
rbl3 bl3_drive bl3 1k
vbl4 bl4_drive 0 {vdd * codebit(bal_code, 4)}
rbl4 bl4_drive bl4 1k
vsa sa_drive 0 {vdd * codebit(sense_code, 0)}
rsa sa_drive sa 1k
vsb sb_drive 0 {vdd * codebit(sense_code, 1)}
rsb sb_drive sb 1k
vg0 g0_drive 0 {vdd * codebit(gain_code, 0)}
rg0 g0_drive g0 1k
vg1 g1_drive 0 {vdd * codebit(gain_code, 1)}
rg1 g1_drive g1 1k

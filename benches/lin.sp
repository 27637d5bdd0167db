touchrx lin: electrode A alone at full and at one-tenth amplitude, B on a quiet source
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice

.param lin_amp=1
xtxa txa 0 txsource amp={lin_amp}
vtxb txb 0 0
xela txa rxa electrode
xelb txb rxb electrode

.control
save outp outn
tran 10n 80u 59.9u 5n
let vdiff = v(outp) - v(outn)
wrdata lin_full.txt vdiff
alterparam lin_amp=0.1
reset
save outp outn
tran 10n 80u 59.9u 5n
let vdiff = v(outp) - v(outn)
wrdata lin_tenth.txt vdiff
.endc
.end

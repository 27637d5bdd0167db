touchrx frame: both electrodes on the AM-MFE source, 8% touch on the 1 MHz tone of A
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice

xtxa txa 0 txsource touch=0.92
xtxb txb 0 txsource
xela txa rxa electrode
xelb txb rxb electrode

.control
save outp outn
tran 10n 80u 59.9u 5n
let vdiff = v(outp) - v(outn)
wrdata frame.txt vdiff
.endc
.end

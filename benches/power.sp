touchrx power: quiet sources, nominal codes, en high
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice

vtxa txa 0 0
vtxb txb 0 0
xela txa rxa electrode
xelb txb rxb electrode

.control
save supply vsupply#branch
tran 10n 20u 0 20n
let p = -v(supply) * i(vsupply)
meas tran p_mean avg p from=10u to=20u
let power_mw = p_mean * 1e3
echo "power_mw = $&power_mw"
.endc
.end

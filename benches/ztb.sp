touchrx ztb: differential output over electrode B current, TX A quiet
.include benches/include/channel.spice
.include benches/include/powered.spice

vtxb txb 0 dc 0 ac 1
vsense txb txb_sense 0
vtxa txa 0 0
xela txa rxa electrode
xelb txb_sense rxb electrode

.control
save outp outn vsense#branch
ac dec 100 10k 100Meg
let zt = mag((v(outp) - v(outn)) / i(vsense))
wrdata zt.txt zt
meas ac zt_min_ohm min zt from=50k to=1.65Meg
meas ac zt_max_ohm max zt from=50k to=1.65Meg
meas ac zt_500k find zt at=500k
let ripple = 20 * log10(zt_max_ohm / zt_min_ohm)
let edge = zt_500k / sqrt(2)
meas ac f3db when zt=edge fall=1 from=500k
let f3db_mhz = f3db / 1e6
echo "zt_min_ohm = $&zt_min_ohm"
echo "ripple_db = $&ripple"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end

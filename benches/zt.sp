touchrx zt: differential output over the driven electrode's current, the other TX quiet
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice

* TX A is driven, or TX B when sense_a is off
vtxa txa 0 dc 0 ac {codebit(sense_code, 0)}
vsensea txa txa_sense 0
vtxb txb 0 dc 0 ac {1 - codebit(sense_code, 0)}
vsenseb txb txb_sense 0
xela txa_sense rxa electrode
xelb txb_sense rxb electrode

.csparam zt_gain_code = {gain_code}

.control
set code = $&zt_gain_code
let drive_a = @vtxa[acmag]
set drive_a = "$&drive_a"
save outp outn vsensea#branch vsenseb#branch
ac dec 100 10k 100Meg
let drive_a = $drive_a
let zt = mag((v(outp) - v(outn)) / (i(vsensea) * drive_a + i(vsenseb) * (1 - drive_a)))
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

* above code 0, code 0 on the same sample for the ratio
if $code > 0
  set zt_coded = $&zt_min_ohm
  alterparam gain_code = 0
  reset
  ac dec 100 10k 100Meg
  let zt0 = mag((v(outp) - v(outn)) / (i(vsensea) * drive_a + i(vsenseb) * (1 - drive_a)))
  meas ac zt0_min_ohm min zt0 from=50k to=1.65Meg
  let ratio_error = abs($zt_coded / (2 ^ $code * zt0_min_ohm) - 1) * 100
  echo "zt0_min_ohm = $&zt0_min_ohm"
  echo "ratio_error_pct = $&ratio_error"
end
.endc
.end

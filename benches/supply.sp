touchrx supply: 1 V AC on the supply with every pin held at a fixed level, as a register on another supply holds it
.include benches/include/channel.spice
.include benches/include/bias.spice

vsupply supply 0 dc {vdd} ac 1
ven en_drive 0 {vdd}

vtxa txa 0 0 ac 0
vtxb txb 0 0
rela txa mida 2k
cela mida rxa 53p
xelb txb rxb electrode

.control
save outp outn txa mida xdut.vref
set worst_psr = 1000
set worst_current = 0
foreach freq 100k 1000k 1600k
  * supply to differential output
  alter @vsupply[acmag] = 1
  alter @vtxa[acmag] = 0
  ac lin 1 $freq $freq
  let vsupply_out = mag(v(outp) - v(outn))
  set vsupply_out = $&vsupply_out
  let vref_ripple = mag(v(xdut.vref)) * 1e3
  echo "vref_{$freq}_mv_per_v = $&vref_ripple"

  * transimpedance at the same frequency, electrode A driven
  alter @vsupply[acmag] = 0
  alter @vtxa[acmag] = 1
  ac lin 1 $freq $freq
  let zt = mag(v(outp) - v(outn)) / mag((v(txa) - v(mida)) / 2k)
  let vsupply_out = $vsupply_out
  let psr = -20 * log10(vsupply_out)
  let current = vsupply_out / zt * 1e9
  echo "psr_{$freq}_db = $&psr"
  echo "supply_{$freq}_na_per_v = $&current"
  if psr < $worst_psr
    set worst_psr = $&psr
  end
  if current > $worst_current
    set worst_current = $&current
  end
end
echo "psr_db = $worst_psr"
echo "supply_na_per_v = $worst_current"
.endc
.end

touchrx noise: input-referred current noise at rxa, both networks on quiet sources
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice
.options sparse

vtxa txa 0 0
vtxb txb 0 0
xela txa rxa electrode
xelb txb rxb electrode
iin 0 rxa dc 0 ac 1

.control
* noise leaves its spectrum as the current plot, numbered after the bias search's plots
noise v(outp, outn) iin lin 1 1Meg 1Meg
let in_pa = inoise_spectrum * 1e12
echo "in_pa = $&in_pa"
.endc
.end

* touchrx receive channel, top level over the leaf cells ref, core, tia and buf

.subckt touchrx vdd vss rxa rxb outp outn ibias_mon en settle
+ bias_trim3 bias_trim2 bias_trim1 bias_trim0 bal_trim4 bal_trim3 bal_trim2 bal_trim1 bal_trim0
+ sense_a sense_b gain1 gain0

* reference: bias currents, vref for both Y, vcm for the TIA
xref vdd vss en bias_trim0 bias_trim1 bias_trim2 bias_trim3 ibias_mon ib_core ib_tia ib_buf vref vcm ref

* conveyor pair with cross-wired Z outputs, the balance array and sense steering
xcore vdd vss rxa rxb vref ib_core bal_trim0 bal_trim1 bal_trim2 bal_trim3 bal_trim4 sense_a sense_b zp zn core

* high-pass transimpedance stage
xtia vdd vss zp zn tiap tian vcm ib_tia settle gain0 gain1 tia

* output followers
xbuf vdd vss tiap tian outp outn ib_buf buf

* wire load estimates between blocks, met2 at about 0.1 fF/um
cw_zp zp vss 15f
cw_zn zn vss 15f
cw_tiap tiap vss 10f
cw_tian tian vss 10f
cw_vref vref vss 20f
cw_vcm vcm vss 20f
cw_ibcore ib_core vss 20f
cw_ibtia ib_tia vss 20f
cw_ibbuf ib_buf vss 20f
.ends

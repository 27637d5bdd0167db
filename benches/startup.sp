touchrx startup: supply ramp from dead with en tied high, en raised with the supply up, and release from the old latched dead state
.include benches/include/channel.spice
.include benches/include/bias.spice

vtxa txa 0 0
vtxb txb 0 0
xela txa rxa electrode
xelb txb rxb electrode

* Case 1 ramps the supply from 0 in {ramp} with en following it through 1 kohm.
* Case 2 holds the supply and raises en with a 1 ns edge at en_at.
* Case 3 holds the supply and en and releases the reference at t = 0 from the state that
* the first start-up latched into: core off, run high and the kick held off.
* The dc levels (supply up, en high) are what the bias search's operating points see.
.param startup_case=1 en_at=2u
vsupply supply 0 dc {vdd} pwl(0 {vdd * (startup_case != 1)} {ramp} {vdd})
ven en_drive supply dc 0 pwl(0 {-vdd * (startup_case == 2)} {en_at} {-vdd * (startup_case == 2)} {en_at + 1n} 0)

* Case 3's state is forced by .ic, held through its operating point and released at t = 0.
* Cases 1 and 2 get the levels that they start from anyway: 0 from dead (uic), and the
* en-low levels at full supply.
.ic v(xdut.xref.pg)={vdd * (startup_case != 1)} v(xdut.xref.n1)=0
+ v(xdut.xref.run)={vdd * (startup_case == 3)} v(xdut.xref.runb)={vdd * (startup_case == 2)}
+ v(xdut.xref.nor1)={vdd * (startup_case == 2)} v(xdut.xref.kick)=0

* parameters made readable in the control block
vpar_start par_start 0 {ramp * (startup_case == 1) + (en_at + 1n) * (startup_case == 2)}

.control
save mon vmon#branch par_start xdut.tiap xdut.tian xdut.vcm xdut.vref rxa rxb
tran 10n 160u 0 50n uic
let imon = -i(vmon)
let ifinal = imon[length(imon) - 1]
let tstart = v(par_start)[0]
let tbad = time * (abs(imon / ifinal - 1) gt 0.02)
let t_ramp = (vecmax(tbad) - tstart) / 1e-6
let i_ramp = ifinal * 1e6
set ramp_time = $&t_ramp
set ramp_final = $&i_ramp

* channel state at the end: TIA output common mode against vcm, each X against vref
let last = length(time) - 1
let cm_ramp = abs((v(xdut.tiap)[last] + v(xdut.tian)[last]) / 2 - v(xdut.vcm)[last]) * 1e3
let xa_ramp = abs(v(rxa)[last] - v(xdut.vref)[last]) * 1e3
let xb_ramp = abs(v(rxb)[last] - v(xdut.vref)[last]) * 1e3
set cm_ramp = $&cm_ramp
set x_ramp = $&xa_ramp
if xb_ramp > xa_ramp
  set x_ramp = $&xb_ramp
end

alterparam startup_case=2
reset
save mon vmon#branch par_start xdut.tiap xdut.tian xdut.vcm xdut.vref rxa rxb
tran 10n 80u 0 50n
let imon = -i(vmon)
let ifinal = imon[length(imon) - 1]
let tstart = v(par_start)[0]
let tbad = time * (abs(imon / ifinal - 1) gt 0.02)
let t_en = (vecmax(tbad) - tstart) / 1e-6
let i_en = ifinal * 1e6
let last = length(time) - 1
let cm_en = abs((v(xdut.tiap)[last] + v(xdut.tian)[last]) / 2 - v(xdut.vcm)[last]) * 1e3
let xa_en = abs(v(rxa)[last] - v(xdut.vref)[last]) * 1e3
let xb_en = abs(v(rxb)[last] - v(xdut.vref)[last]) * 1e3
let x_en = xa_en * (xa_en ge xb_en) + xb_en * (xb_en gt xa_en)
let cm_ramp = $cm_ramp
let x_ramp = $x_ramp
let cm_error = cm_ramp * (cm_ramp ge cm_en) + cm_en * (cm_en gt cm_ramp)
let x_error = x_ramp * (x_ramp ge x_en) + x_en * (x_en gt x_ramp)
echo "cm_ramp_mv = $&cm_ramp"
echo "cm_en_mv = $&cm_en"
echo "x_ramp_mv = $&x_ramp"
echo "x_en_mv = $&x_en"
echo "cm_error_mv = $&cm_error"
echo "x_error_mv = $&x_error"
let t_ramp = $ramp_time
let i_ramp = $ramp_final
let t_ramp = t_ramp * (t_ramp gt 0) + 0
let t_en = t_en * (t_en gt 0) + 0
echo "ramp_time_us = $&t_ramp"
echo "en_time_us = $&t_en"
echo "final_ua = $&i_ramp"
let time_us = t_ramp * (t_ramp ge t_en) + t_en * (t_en gt t_ramp)
* a reference that never started prints no figure
if (i_ramp gt 5) & (i_en gt 5)
  echo "time_us = $&time_us"
end
set en_final = $&i_en

alterparam startup_case=3
reset
save vmon#branch
tran 10n 80u 0 50n
let imon = -i(vmon)
let ifinal = imon[length(imon) - 1]
let tbad = time * (abs(imon / ifinal - 1) gt 0.02)
let latched_us = vecmax(tbad) / 1e-6
let i_latched = ifinal * 1e6
let i_en = $en_final
echo "latched_final_ua = $&i_latched"
* The release must end near the en case's current; a core that stays dead has settled too.
if abs(i_latched / i_en - 1) lt 0.02
  echo "latched_us = $&latched_us"
end
.endc
.end

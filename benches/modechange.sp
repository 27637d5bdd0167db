touchrx modechange: sense_b stepped from 1 to 0 and back on a running channel with quiet TX sources
.include benches/include/channel.spice
.include benches/include/powered.spice
.include benches/include/bias.spice

vtxa txa 0 0
vtxb txb 0 0
xela txa rxa electrode
xelb txb rxb electrode

* settle stays low through both changes, so the servo absorbs whatever a change leaves.
* Its envelope decays with 2Q/w0, 14 us at ss (f0 near 17 kHz, Q 0.73), and the row allows
* five of those for the outputs to come back within 1%.

.control
* sense_b through its 1 kohm: 1 until 5 us, 0 until 125 us, then 1 again, 1 ns edges
let level = @vsb[dc]
set level = "$&level"
alter @vsb[pwl] = [ 0 $level 5u $level 5.001u 0 125u 0 125.001u $level ]

save outp outn rxa rxb xdut.vref
tran 5n 245u 0 20n

* X against vref over both changes
let changing = time ge 5u
let xa_worst = vecmax(changing * abs(v(rxa) - v(xdut.vref)))
let xb_worst = vecmax(changing * abs(v(rxb) - v(xdut.vref)))
let mode_x_mv = 1e3 * (xa_worst * (xa_worst ge xb_worst) + xb_worst * (xb_worst gt xa_worst))

* each output's final value after each edge, just before the next edge and at the end
meas tran outp_low avg v(outp) from=124u to=125u
meas tran outn_low avg v(outn) from=124u to=125u
meas tran outp_high avg v(outp) from=244u to=245u
meas tran outn_high avg v(outn) from=244u to=245u
let first = (time ge 5u) & (time lt 125u)
let second = time ge 125u
let bad_p1 = first * (abs(v(outp) / outp_low - 1) gt 0.01)
let bad_n1 = first * (abs(v(outn) / outn_low - 1) gt 0.01)
let bad_p2 = second * (abs(v(outp) / outp_high - 1) gt 0.01)
let bad_n2 = second * (abs(v(outn) / outn_high - 1) gt 0.01)
let settle_1 = vecmax(time * ((bad_p1 + bad_n1) gt 0)) - 5u
let settle_2 = vecmax(time * ((bad_p2 + bad_n2) gt 0)) - 125u
* no point outside the band leaves the time negative, which counts as settled at the edge
let settle_1 = (settle_1 + abs(settle_1)) / 2
let settle_2 = (settle_2 + abs(settle_2)) / 2
let mode_settle_us = 1e6 * (settle_1 * (settle_1 ge settle_2) + settle_2 * (settle_2 gt settle_1))
let settle_1_us = settle_1 * 1e6
let settle_2_us = settle_2 * 1e6
echo "mode_x_mv = $&mode_x_mv"
echo "settle_off_us = $&settle_1_us"
echo "settle_on_us = $&settle_2_us"
* an output still outside the band in the last 10 us of a window has not settled
if (settle_1 lt 110u) & (settle_2 lt 110u)
  echo "mode_settle_us = $&mode_settle_us"
end
.endc
.end

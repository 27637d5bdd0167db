* Production bias search, run before the deck's own control block

* the corner's supply, readable from the control block
vbias_vdd bias_vdd 0 {vdd}

.control
let bias_vdd = @vbias_vdd[dc]
set bias_corner_vdd = "$&bias_vdd"

* 27 C and 1.8 V, with the deck's supply and en at their steady (dc) levels
alterparam vdd = 1.8
reset
option temp = 27

* binary search for the last code under 10 uA, as trim/search.py does it
setplot const
let bias_ua = vector(16) * 0 - 1
let bias_code = 0
let bias_bit = 8
while bias_bit >= 1
  let bias_trial = bias_code + bias_bit
  alter vbt0 dc = 1.8 * (bias_trial - 2 * floor(bias_trial / 2))
  alter vbt1 dc = 1.8 * (floor(bias_trial / 2) - 2 * floor(bias_trial / 4))
  alter vbt2 dc = 1.8 * (floor(bias_trial / 4) - 2 * floor(bias_trial / 8))
  alter vbt3 dc = 1.8 * floor(bias_trial / 8)
  op
  let const.bias_ua[const.bias_trial] = -i(vmon) * 1e6
  setplot const
  if bias_ua[bias_trial] < 10
    let bias_code = bias_trial
  end
  let bias_bit = bias_bit / 2
end

* Code 0 is never a trial, so a search that ends there measures it now.
if bias_code eq 0
  alter vbt0 dc = 0
  alter vbt1 dc = 0
  alter vbt2 dc = 0
  alter vbt3 dc = 0
  op
  let const.bias_ua[0] = -i(vmon) * 1e6
  setplot const
end

* A failed operating point leaves its code at -1, and the deck stops rather than measure
* at a code that no search chose.
let bias_next = bias_code + (bias_code lt 15)
if (bias_ua[bias_code] le 0) | (bias_ua[bias_next] le 0)
  echo "bias search: no monitor current at code $&bias_code or the next"
  quit 1
end

* The code above the last one under 10 uA is the last trial that failed, so both
* neighbours are measured. A tie keeps the lower code.
if bias_code < 15
  if abs(bias_ua[bias_code + 1] - 10) < abs(bias_ua[bias_code] - 10)
    let bias_code = bias_code + 1
  end
end
set bias_code_value = "$&bias_code"

* the deck's own corner at the chosen code
alterparam vdd = $bias_corner_vdd
alterparam bias_code = $bias_code_value
reset
echo "bias_code = $bias_code_value"
.endc

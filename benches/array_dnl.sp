* array_dnl: systematic DNL of the DAC array at the mid-scale and 16-code carries
.include ../ip/dac_array.spice

* Every bottom plate is a bench source; BX and CREF stay at VREFN as in a
* conversion. An AC analysis at 1 MHz from one plate at a time gives that
* bit's weight on the floating VTOP. The gigaohm bias resistors are 30000
* times the top plates' reactance there.
VB9 b9 0 dc 0 ac 0
VB8 b8 0 dc 0 ac 0
VB7 b7 0 dc 0 ac 0
VB6 b6 0 dc 0 ac 0
VB5 b5 0 dc 0 ac 0
VB4 b4 0 dc 0 ac 0
VB3 b3 0 dc 0 ac 0
VB2 b2 0 dc 0 ac 0
VB1 b1 0 dc 0 ac 0
VB0 b0 0 dc 0 ac 0
VBX bx 0 dc 0
VREFN vrefn 0 dc 0
RTOP vtop 0 1g
RX vx 0 1g
XARR vtop vx b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bx vrefn 0 dac_array

.control
* weight of each bit, B0 first
let weight = vector(10)
let bit = 0
foreach source vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  let value = real(v(vtop))
  let weight[bit] = value
  alter $source acmag = 0
  let bit = bit + 1
  destroy
end
if vecmin(weight) le 0
  echo "error: a bit has no weight on VTOP"
  quit 1
end

* A code that is a multiple of 16 with t trailing zeros of its MSB part
* (t = 5 is the mid-scale carry) steps by its own MSB bit less every bit
* below it. The average step is the full scale over 1023 steps.
let average = (10*mean(weight))/1023
let bit = 0
while bit lt 10
  let error_lsb = weight[bit]/average - 2^bit
  echo "weight_error_b$&bit = $&error_lsb"
  let bit = bit + 1
end
let below = weight[0] + weight[1] + weight[2] + weight[3]
let worst = 0
let t = 0
while t lt 6
  let step = weight[4 + t] - below
  let dnl = step/average - 1
  let code = 16*2^t
  echo "dnl_carry_$&code = $&dnl"
  if abs(dnl) gt abs(worst)
    let worst = dnl
  end
  let below = below + weight[4 + t]
  let t = t + 1
end
let dnl_mid = weight[9] - ((10*mean(weight)) - weight[9])
let dnl_mid = dnl_mid/average - 1
let lsb_weight_ratio = 16*weight[0]/weight[4]
let dnl_worst_abs = abs(worst)
echo "dnl_mid_lsb = $&dnl_mid"
echo "bridge_ratio = $&lsb_weight_ratio"
echo "dnl_carry_lsb = $&dnl_worst_abs"
.endc
.end

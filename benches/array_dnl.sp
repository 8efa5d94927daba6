* array_dnl: systematic carry DNL of the DAC array, from the weight of each bit on VTOP
.include ../ip/dac_array.spice

* Conversion conditions: BX and CREF at VREFN, LSB bank on VX through Cs and
* both top plates floating. The 1 Gohm bias resistors are about 30000 times
* the top plates' reactance at 1 MHz, so the weights are those of the charge.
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
set numdgt = 12
foreach bit 9 8 7 6 5 4 3 2 1 0
  alter vb$bit acmag = 1
  ac lin 1 1meg 1meg
  let weight_b$bit = real(v(vtop))
  print weight_b$bit
  alter vb$bit acmag = 0
end
.endc
.end

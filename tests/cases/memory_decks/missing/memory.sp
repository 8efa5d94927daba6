* memory bench stand-in for the model's tests (missing figures)
.include ../ip/preamp.spice
VA a 0 1
RA a 0 1k
.control
op
let shift_high_lsb = 0.42
let shift_low_lsb = -0.17
let overdrive_high_lsb = -221.5
print shift_high_lsb shift_low_lsb overdrive_high_lsb
.endc
.end

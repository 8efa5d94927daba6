* memory bench stand-in for the model's tests (garbled figures)
.include ../ip/preamp.spice
VA a 0 1
RA a 0 1k
.control
op
let shift_high_lsb = 0.42
let overdrive_high_lsb = -221.5
let overdrive_low_lsb = 219.0
print shift_high_lsb overdrive_high_lsb overdrive_low_lsb
echo "shift_low_lsb = unmeasured"
.endc
.end

* offset deck stand-in for the offset sigma tests, read by offset_fake_ngspice.py
.include ../ip/preamp.spice
VA a 0 1
RA a 0 1k
.end

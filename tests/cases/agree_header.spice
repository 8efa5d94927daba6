* agree search tests: corner header for the fake ngspice, which reads no models
.temp 27
.param vdd=1.2
.param vref=0.9

* header for the tc bench tests: no kit models
.param vdd=1.2
.temp 27

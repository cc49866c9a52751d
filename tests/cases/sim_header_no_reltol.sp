* header whose options set no relative tolerance
.option seed=1 method=trap rshunt=1e12 klu
.temp 27
.param vdd=1.2

* header as signoff writes it, with the kit's paths left out
.option seed=1 method=trap reltol=1e-4 rshunt=1e12 klu
.temp 27
.param vdd=1.2
.param vref=0.3

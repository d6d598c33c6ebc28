* Header for the model bench's tests: no kit models, typical supply
.temp 27
.param vdd=1.8

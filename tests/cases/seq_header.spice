* the bridges' supply
.param vdd=1.8

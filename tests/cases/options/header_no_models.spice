* a header with parameters and no model section
.param vdd=1.8
.temp 25

[IBIS Ver]      3.2
[File Name]     c_comp_split.ibs
[File Rev]      0.1
[Source]        Case file for the peer parsers.
[Notes]         The input model gives C_comp_pullup with an equals sign in place
                of its typ, min and max columns.
|
[Component]     sky130_fd_io__top_gpiov2
[Manufacturer]  osib characterisation of the sky130 PDK
[Package]
| variable      typ         min         max
R_pkg           0.0         NA          NA
L_pkg           0.0nH       NA          NA
C_pkg           0.0pF       NA          NA
|
[Pin]   signal_name     model_name
1       PAD             strong
2       VDDIO           POWER
3       VSSIO           GND
|
[Model]         strong
Model_type      3-state
Polarity        Non-Inverting
Enable          Active-Low
Vmeas = 1.65V
Cref = 15pF
Rref = 1.0e6
Vref = 0V
| variable      typ         min         max
C_comp          0.6056pF    NA          NA
|
| variable      typ         min         max
[Temperature Range]  25.0   NA          NA
[Voltage Range]      3.30V  NA          NA
|
[Pulldown]
| voltage       I(typ)      I(min)      I(max)
-3.30           -3.370e+00  NA          NA
0.00            2.700e-10   NA          NA
1.65            6.110e-02   NA          NA
3.30            7.630e-02   NA          NA
6.60            9.000e-02   NA          NA
|
[Pullup]
| voltage       I(typ)      I(min)      I(max)
-3.30           -4.000e-02  NA          NA
0.00            -6.200e-10  NA          NA
1.65            -2.900e-02  NA          NA
3.30            -3.660e-02  NA          NA
6.60            -3.900e-02  NA          NA
|
[GND Clamp]
| voltage       I(typ)      I(min)      I(max)
-3.30           -3.290e+00  NA          NA
-0.60           -1.100e-04  NA          NA
0.00            -3.100e-10  NA          NA
3.30            6.500e-10   NA          NA
6.60            0.000e+00   NA          NA
|
[POWER Clamp]
| voltage       I(typ)      I(min)      I(max)
-3.30           1.830e+00   NA          NA
-0.60           9.000e-05   NA          NA
0.00            0.000e+00   NA          NA
3.30            0.000e+00   NA          NA
6.60            0.000e+00   NA          NA
|
[Ramp]
| variable      typ                 min     max
dV/dt_r         0.9109/1.6095n      NA      NA
dV/dt_f         1.5401/5.6231n      NA      NA
R_load = 50
|
[Model]         input
Model_type      Input
Vinl = 1.20V
Vinh = 1.90V
| variable      typ         min         max
C_comp_pullup = 0.6000pF
|
| variable      typ         min         max
[Temperature Range]  25.0   NA          NA
[Voltage Range]      3.30V  NA          NA
|
[GND Clamp]
| voltage       I(typ)      I(min)      I(max)
-3.30           -3.290e+00  NA          NA
0.00            -3.100e-10  NA          NA
3.30            6.500e-10   NA          NA
6.60            0.000e+00   NA          NA
|
[POWER Clamp]
| voltage       I(typ)      I(min)      I(max)
-3.30           1.830e+00   NA          NA
0.00            0.000e+00   NA          NA
3.30            0.000e+00   NA          NA
|
[End]

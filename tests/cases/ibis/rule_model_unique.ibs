[IBIS Ver]      3.2
[File Name]     rule_model_unique.ibs
[File Rev]      0.1
[Source]        osib, ngspice-45, models sky130.lib.spice section tt,
                netlist sky130_fd_io.spice (schematic) with one stand-in.
                Case file for the syntax rules and the peer parsers.
[Notes]         Case file in the form that osib writes, a few rows per table.
                No golden ibischk is installed, so osib applies its own
                syntax rules and reads the file back with two peer parsers.
                No package was given: [Package] holds zeros.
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
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time          V(typ)      V(min)      V(max)
0.0ns           0.0000      NA          NA
1.2ns           0.0000      NA          NA
2.0ns           0.9000      NA          NA
5.0ns           1.2200      NA          NA
130.0ns         1.5182      NA          NA
|
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
| time          V(typ)      V(min)      V(max)
0.0ns           0.7269      NA          NA
1.2ns           0.7269      NA          NA
1.4ns           3.1000      NA          NA
130.0ns         3.3000      NA          NA
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
| time          V(typ)      V(min)      V(max)
0.0ns           1.5189      NA          NA
1.2ns           1.5189      NA          NA
1.4ns           0.1000      NA          NA
130.0ns         0.0000      NA          NA
|
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time          V(typ)      V(min)      V(max)
0.0ns           3.3000      NA          NA
1.2ns           3.3000      NA          NA
5.0ns           2.5000      NA          NA
9.0ns           1.0000      NA          NA
130.0ns         0.7331      NA          NA
|
[Model]         strong
Model_type      Input
Vinl = 1.20V
Vinh = 1.90V
| variable      typ         min         max
C_comp          0.6000pF    NA          NA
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

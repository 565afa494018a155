[IBIS Ver]      3.2
[File Name]     no_models.ibs
[File Rev]      0.1
[Source]        Case file for the peer parsers.
[Notes]         The file stops after the Pin table, with no Model and no End
                keyword.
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

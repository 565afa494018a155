# Kit comparison of sky130_fd_io__top_gpiov2 at ss_ss_100C_1v60_3v00

We simulate a few timing arcs of the pad on the extracted netlist and compare them with the kit's shipped Liberty at the same corner (VDDIO 3 V, VCCD 1.6 V, 100 C). Every osib value comes from our own ngspice runs, and the kit's tables are read for the comparison only.

This report was written by `bin/osib kit gpiov2 -corner ss_ss_100C_1v60_3v00 -jobs 2`.

- Netlist: extracted, build/netlist/sky130_fd_io__top_gpiov2.extracted.sp (the kit's layout extracted with capacitance and no wiring resistance, with stand-ins)
- Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- Substituted: X520 W=5.57 L=0.6: sky130_fd_pr__esd_nfet_g5v0d10v5 -> sky130_fd_pr__nfet_g5v0d10v5 (no esd_nfet_g5v0d10v5 bin holds the gate-grounded device of W=5.57 um, because its bins start at W=17.495 um)
- Substituted: X1663 W=5.57 L=0.6: sky130_fd_pr__esd_nfet_g5v0d10v5 -> sky130_fd_pr__nfet_g5v0d10v5 (no esd_nfet_g5v0d10v5 bin holds the gate-grounded device of W=5.57 um, because its bins start at W=17.495 um)
- Kit Liberty: $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_3v00.lib
- Runs: 6 ngspice sessions (0 from the cache), estimated cost 380 core-s, 133 s of wall time

## Method

Each point is one transient with a rising and a falling input edge, and every arc is positive unate in the kit's Liberty. The thresholds are those that the kit's Liberty states, as shares of the swing:

| edges | delay, input | delay, output | transition |
| --- | --- | --- | --- |
| rise | 50% | 50% | 20% to 80% |
| fall | 50% | 50% | 20% to 80% |

The slew derate (slew_derate_from_library) is 1. Each input is driven by an ideal voltage source with a linear ramp over the whole swing, which lasts the table's input transition times the derate over the share between the slew thresholds. The window of each edge holds the ramp, the kit's delay at the point and five time constants of the kit's transition there. The kit's values size the window only. Each output edge must cross its thresholds and settle within 1% of its rail before the next input edge, or the point runs once more at twice its window.

## Arcs

| arc | configuration | input | output | kit timing group |
| --- | --- | --- | --- | --- |
| out_pad | strong | OUT, 0 to 1.6 V | PAD, 0 to 3 V | related_pin OUT, when (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) (line 3884) |
| pad_in | input | PAD, 0 to 3 V | IN, 0 to 1.6 V | related_pin PAD, when (  !IB_MODE_SEL & !VTRIP_SEL ) (line 1926) |

## Loads

The kit's load index is the total net capacitance on the output pin, which holds the pin's own capacitance in the kit's Liberty. The capacitor that we place on the pin is therefore the index less that capacitance, and the comparison is made at equal external load.

| pin | kit capacitance | osib capacitance, driver off | capacitor placed |
| --- | --- | --- | --- |
| PAD | 1.163007 pF | 2.1162 pF (C_comp at 3 V) | index - 1.163007 pF |
| IN | none listed (max_capacitance 0.672007 pF) | not measured | index |

## Points

| point | input transition (ns) | load index (pF) | capacitor placed (pF) | window (ns) | set |
| --- | --- | --- | --- | --- | --- |
| out_pad_0p01_15p63 | 0.01 | 15.6255 | 14.46249 | 40.45 | main |
| out_pad_1_90p35 | 1 | 90.3502 | 89.18719 | 108.50 | main |
| out_pad_0p01_1p17 | 0.01 | 1.17301 | 0.010003 | 22.24 | light |
| pad_in_0p01_0p04 | 0.01 | 0.0446611 | 0.0446611 | 6.39 | main |
| pad_in_0p01_0p01 | 0.01 | 0.01 | 0.01 | 5.94 | light |

## Figures

The error is (osib - kit) / kit.

| point | figure | kit (ns) | osib (ns) | error (%) |
| --- | --- | --- | --- | --- |
| out_pad_0p01_15p63 | cell_rise | 7.5487 | 7.1098 | -5.82 |
| out_pad_0p01_15p63 | rise_transition | 3.0097 | 2.7377 | -9.04 |
| out_pad_0p01_15p63 | cell_fall | 7.8313 | 7.6689 | -2.07 |
| out_pad_0p01_15p63 | fall_transition | 3.6558 | 3.4725 | -5.01 |
| out_pad_1_90p35 | cell_rise | 14.6177 | 13.6871 | -6.37 |
| out_pad_1_90p35 | rise_transition | 12.0985 | 11.2544 | -6.98 |
| out_pad_1_90p35 | cell_fall | 15.4300 | 14.8118 | -4.01 |
| out_pad_1_90p35 | fall_transition | 8.4503 | 8.1210 | -3.90 |
| out_pad_0p01_1p17 | cell_rise | 4.5723 | 4.3598 | -4.65 |
| out_pad_0p01_1p17 | rise_transition | 1.8722 | 1.6885 | -9.81 |
| out_pad_0p01_1p17 | cell_fall | 5.1009 | 4.9498 | -2.96 |
| out_pad_0p01_1p17 | fall_transition | 1.3245 | 1.3625 | +2.87 |
| pad_in_0p01_0p04 | cell_rise | 1.8577 | 1.8314 | -1.42 |
| pad_in_0p01_0p04 | rise_transition | 0.1730 | 0.1712 | -1.07 |
| pad_in_0p01_0p04 | cell_fall | 2.1534 | 2.0935 | -2.78 |
| pad_in_0p01_0p04 | fall_transition | 0.2000 | 0.1745 | -12.78 |
| pad_in_0p01_0p01 | cell_rise | 1.8122 | 1.7899 | -1.23 |
| pad_in_0p01_0p01 | rise_transition | 0.1225 | 0.1227 | +0.21 |
| pad_in_0p01_0p01 | cell_fall | 2.0954 | 2.0473 | -2.29 |
| pad_in_0p01_0p01 | fall_transition | 0.1542 | 0.1382 | -10.34 |

| set | figures | median of the absolute errors (%) |
| --- | --- | --- |
| main | 12 | 4.51 |
| light | 8 | 2.92 |
| all | 20 | 3.95 |

## Edge shape

The strong driver ends each rising edge into 50 ohm to GND with a slow tail of its predriver (Measurement method, section Slow drive tail). Each output edge here is given as the time from its output threshold to its upper slew threshold over the time from its lower slew threshold to its output threshold. An RC edge gives 1.95, and an edge above 2 is taken to follow the tail.

| point | edge | upper over lower | follows the tail |
| --- | --- | --- | --- |
| out_pad_0p01_15p63 | rise | 0.98 | no |
| out_pad_0p01_15p63 | fall | 0.87 | no |
| out_pad_1_90p35 | rise | 1.40 | no |
| out_pad_1_90p35 | fall | 1.24 | no |
| out_pad_0p01_1p17 | rise | 1.80 | no |
| out_pad_0p01_1p17 | fall | 1.01 | no |

No edge at this corner follows the tail.

## Second measurement

For out_pad_0p01_15p63, ngspice's own .meas takes the rising delay and the rising 20 to 80% time in the same session, and they are set against the waveform measurement above.

| figure | .meas (ns) | waveform (ns) |
| --- | --- | --- |
| delay, rising edge | 7.1098 | 7.1098 |
| transition, rising edge | 2.7377 | 2.7377 |

The worst difference is 5.17363e-06%.

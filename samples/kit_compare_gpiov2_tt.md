# Kit comparison of sky130_fd_io__top_gpiov2 at tt_tt_025C_1v80_3v30

We simulate a few timing arcs of the pad on the extracted netlist and compare them with the kit's shipped Liberty at the same corner (VDDIO 3.3 V, VCCD 1.8 V, 25 C). Every osib value comes from our own ngspice runs, and the kit's tables are read for the comparison only.

This report was written by `bin/osib kit gpiov2 -jobs 2`.

- Netlist: extracted, build/netlist/sky130_fd_io__top_gpiov2.extracted.sp (the kit's layout extracted with capacitance and no wiring resistance, with stand-ins)
- Models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- Substituted: X520 W=5.57 L=0.6: sky130_fd_pr__esd_nfet_g5v0d10v5 -> sky130_fd_pr__nfet_g5v0d10v5 (no esd_nfet_g5v0d10v5 bin holds the gate-grounded device of W=5.57 um, because its bins start at W=17.495 um)
- Substituted: X1663 W=5.57 L=0.6: sky130_fd_pr__esd_nfet_g5v0d10v5 -> sky130_fd_pr__nfet_g5v0d10v5 (no esd_nfet_g5v0d10v5 bin holds the gate-grounded device of W=5.57 um, because its bins start at W=17.495 um)
- Kit Liberty: $PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib
- Runs: 7 ngspice sessions (7 from the cache), estimated cost 443 core-s, 4 s of wall time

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
| out_pad | strong | OUT, 0 to 1.8 V | PAD, 0 to 3.3 V | related_pin OUT, when (  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW ) (line 3742) |
| pad_in | input | PAD, 0 to 3.3 V | IN, 0 to 1.8 V | related_pin PAD, when (  !IB_MODE_SEL & !VTRIP_SEL ) (line 1926) |

## Loads

The kit's load index is the total net capacitance on the output pin, which holds the pin's own capacitance in the kit's Liberty. The capacitor that we place on the pin is therefore the index less that capacitance, and the comparison is made at equal external load.

| pin | kit capacitance | osib capacitance, driver off | capacitor placed |
| --- | --- | --- | --- |
| PAD | 1.117215 pF | 2.0276 pF (C_comp at 3.3 V) | index - 1.117215 pF |
| IN | none listed (max_capacitance 0.672007 pF) | not measured | index |

## Points

| point | input transition (ns) | load index (pF) | capacitor placed (pF) | window (ns) | set |
| --- | --- | --- | --- | --- | --- |
| out_pad_0p01_15p58 | 0.01 | 15.5797 | 14.46249 | 27.62 | main |
| out_pad_1_90p30 | 1 | 90.3044 | 89.18718 | 79.58 | main |
| out_pad_0p01_1p13 | 0.01 | 1.12721 | 0.009995 | 14.81 | light |
| pad_in_0p01_0p05 | 0.01 | 0.0519797 | 0.0519797 | 4.43 | main |
| pad_in_0p01_0p01 | 0.01 | 0.01 | 0.01 | 8.17 (rerun at twice the window) | light |

## Figures

The error is (osib - kit) / kit.

| point | figure | kit (ns) | osib (ns) | error (%) |
| --- | --- | --- | --- | --- |
| out_pad_0p01_15p58 | cell_rise | 4.8932 | 5.1131 | +4.49 |
| out_pad_0p01_15p58 | rise_transition | 2.0318 | 1.9862 | -2.24 |
| out_pad_0p01_15p58 | cell_fall | 5.2618 | 5.5281 | +5.06 |
| out_pad_0p01_15p58 | fall_transition | 2.5250 | 2.5695 | +1.76 |
| out_pad_1_90p30 | cell_rise | 10.5700 | 10.4413 | -1.22 |
| out_pad_1_90p30 | rise_transition | 9.8544 | 9.2370 | -6.27 |
| out_pad_1_90p30 | cell_fall | 10.1512 | 10.7154 | +5.56 |
| out_pad_1_90p30 | fall_transition | 5.2639 | 5.6605 | +7.53 |
| out_pad_0p01_1p13 | cell_rise | 3.0909 | 3.1777 | +2.81 |
| out_pad_0p01_1p13 | rise_transition | 1.2040 | 1.2433 | +3.26 |
| out_pad_0p01_1p13 | cell_fall | 3.3069 | 3.5617 | +7.70 |
| out_pad_0p01_1p13 | fall_transition | 0.8413 | 0.9691 | +15.19 |
| pad_in_0p01_0p05 | cell_rise | 1.1856 | 1.3276 | +11.97 |
| pad_in_0p01_0p05 | rise_transition | 0.1157 | 0.1348 | +16.51 |
| pad_in_0p01_0p05 | cell_fall | 1.3502 | 1.5082 | +11.70 |
| pad_in_0p01_0p05 | fall_transition | 0.1221 | 0.1247 | +2.19 |
| pad_in_0p01_0p01 | cell_rise | 1.1516 | 1.2907 | +12.08 |
| pad_in_0p01_0p01 | rise_transition | 0.0748 | 0.0903 | +20.61 |
| pad_in_0p01_0p01 | cell_fall | 1.3098 | 1.4705 | +12.27 |
| pad_in_0p01_0p01 | fall_transition | 0.0884 | 0.0961 | +8.71 |

| set | figures | median of the absolute errors (%) |
| --- | --- | --- |
| main | 12 | 5.31 |
| light | 8 | 10.40 |
| all | 20 | 6.90 |

## Edge shape

The strong driver ends each rising edge into 50 ohm to GND with a slow tail of its predriver (Measurement method, section Slow drive tail). Each output edge here is given as the time from its output threshold to its upper slew threshold over the time from its lower slew threshold to its output threshold. An RC edge gives 1.95, and an edge above 2 is taken to follow the tail.

| point | edge | upper over lower | follows the tail |
| --- | --- | --- | --- |
| out_pad_0p01_15p58 | rise | 1.04 | no |
| out_pad_0p01_15p58 | fall | 0.89 | no |
| out_pad_1_90p30 | rise | 1.37 | no |
| out_pad_1_90p30 | fall | 1.24 | no |
| out_pad_0p01_1p13 | rise | 1.46 | no |
| out_pad_0p01_1p13 | fall | 1.19 | no |

No edge at this corner follows the tail.

## Second measurement

For out_pad_0p01_15p58, ngspice's own .meas takes the rising delay and the rising 20 to 80% time in the same session, and they are set against the waveform measurement above.

| figure | .meas (ns) | waveform (ns) |
| --- | --- | --- |
| delay, rising edge | 5.1131 | 5.1131 |
| transition, rising edge | 1.9862 | 1.9862 |

The worst difference is 9.92566e-06%.

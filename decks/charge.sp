
* SMALL STEP ON PAD, DRIVER OFF
Vsweep {pad} 0 pwl(0 {bias} {start} {bias} {stop} {top})

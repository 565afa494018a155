
* DC SWEEP ON PAD
Vsweep {pad} 0 dc 0


* PAD PULLED TO MID-RAIL
Rmid {pad} mid {rmid}
Vmid mid 0 dc {vmid}

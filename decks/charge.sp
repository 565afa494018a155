
* SMALL STEP ON PAD, DRIVER OFF
Vsweep {pad} 0 pwl(0 {bias} {start} {bias} {stop} {top})

* TIME STEP GRID
Vgrid step_grid 0 {grid}
Rgrid step_grid 0 1

* INPUT BUFFER START STATE
{input_state}

{solver}

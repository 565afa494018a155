
* FULL SWING ON PAD, DRIVER OFF
Vsweep {pad} 0 pwl(0 0 {rise_start} 0 {rise_stop} {top} {fall_start} {top} {fall_stop} 0 {stop} 0)

* TIME STEP GRID
Vgrid step_grid 0 {grid}
Rgrid step_grid 0 1

* INPUT BUFFER START STATE
{input_state}

{solver}

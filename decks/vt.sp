
* FIXTURE AND INPUT EDGE
Rfixture {pad} fixture {rfixture}
Vfixture fixture 0 dc 0
Vedge {data} 0 pulse(0 {vccd} 1n 100p 100p 1 2)

* TIME STEP GRID
Vgrid step_grid 0 pulse(0 0.001 1 1n 1n 1n 4n 1)
Rgrid step_grid 0 1

* INPUT BUFFER START STATE
{input_state}

{solver}


* INPUT EDGES AND LOAD
Vin {input} 0 pwl({ramp})
Cload {output} 0 {load}

* INPUT BUFFER START STATE
{input_state}

{solver}


* SLOW TRIANGLE ON PAD
Vsweep {pad} 0 pwl(0 0 {rise_start} 0 {rise_stop} {top} {fall_start} {top} {fall_stop} 0 {stop} 0)

* INPUT BUFFER START STATE
{input_state}

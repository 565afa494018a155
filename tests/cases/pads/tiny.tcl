# A made-up pad for the pad file checks

set subckt tiny_pad
set pad_pin PAD
set ports {PAD OUT OE_N IN VDDIO VCCD VSSIO}
set rails {VDDIO vddio VCCD vccd VSSIO ground}
set domains {OUT vccd OE_N vccd IN vccd}
set hold {}
set open {IN}
set configs {
    strong {pins {OE_N 0} model_type 3-state drives {low high}}
    input  {pins {OE_N 1} model_type Input drives {}}
}
set data_pin OUT
set enable_pin OE_N
set input_pin IN
set input_state {node {extracted stage_out schematic xbuf.stage_out} domain vccd high 0 pins {IN 1}}
set vt_seed {strong {delay 4e-9 settle 25e-9}}

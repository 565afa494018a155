* osib {bench} {subckt} {corner}
{models}
.include "{netlist}"
.temp {temp}
.param osib_vddio={vddio} osib_vccd={vccd}

* RAILS
{rails}

* CONTROLS
{controls}

* PAD
{instance}

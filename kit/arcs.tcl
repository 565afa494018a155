# Kit comparison arcs

# Each arc names its timing group in the kit's Liberty by pin, related pin
# and when, and runs in one configuration of the pad. A point is a pair of
# positions, counted from 0, in the kit's index_1 (input transition) and
# index_2 (load) of that group, so that it lands on the same table entry
# at every corner. The load index holds the pin's own capacitance, which
# differs between corners. The light points are reported apart from the
# main median.
set arcs {
    gpiov2 {
        out_pad {
            mode strong
            pin PAD
            related OUT
            when {(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )}
            points {{0 4} {4 5}}
            light {{0 0}}
            meas_check {0 4}
        }
        pad_in {
            mode input
            pin IN
            related PAD
            when {(  !IB_MODE_SEL & !VTRIP_SEL )}
            points {{0 2}}
            light {{0 0}}
        }
    }
}

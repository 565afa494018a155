* a header with one model card
.model nch nmos level=1

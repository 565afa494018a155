* a header that loads a file which is not there
.lib nokit_models.spice tt

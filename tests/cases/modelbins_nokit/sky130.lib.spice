* a model library with a typical section only
.lib tt
.endl tt

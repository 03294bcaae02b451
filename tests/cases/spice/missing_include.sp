* a deck whose model file is missing
.include models_that_are_not_there.spice
v1 out 0 1
r1 out 0 1k
.op
.end

* written here: an extracted cell with wiring only
.subckt parray_x D G S
Rw0 D S 0.01
.ends parray_x

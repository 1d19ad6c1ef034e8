* written here: two gated devices, the second with its terminals in the other order, and a dummy
.subckt parray_x D G S
X0 D__label1xt1 G__label2xt1 S__label0xt2 S__label0xt9 sg13_hv_pmos w=10u l=0.45u
X1 S__label0xt3 G__label2xt1 D__label1xt4 S__label0xt9 sg13_hv_pmos w=10u l=0.45u
X2 S__label0xt5 S__label0xt5 S__label0xt6 S__label0xt9 sg13_hv_pmos w=10u l=0.45u
Rw0 D D__label1xt1 0.01
.ends parray_x

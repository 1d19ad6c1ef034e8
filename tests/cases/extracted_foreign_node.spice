* written here: a gated device whose drain node comes from no port label
.subckt parray_x D G S
X0 a_10_20# G__label2xt1 S__label0xt2 S__label0xt9 sg13_hv_pmos w=10u l=0.45u
.ends parray_x

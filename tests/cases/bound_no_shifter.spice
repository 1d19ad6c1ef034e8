* LDO without its level shifter
.subckt parray_pass D G S
XM1 D G S S sg13_hv_pmos w=4800u l=0.45u ng=480
.ends parray_pass

.subckt ldo VIN VOUT VSENSE VREF VSS
XPASS VOUT vpg VIN parray_pass
XMLSP vpg vbls VIN VIN sg13_hv_pmos w=64u l=2u ng=8
.ends ldo

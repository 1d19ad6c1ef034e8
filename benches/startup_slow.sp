LDO slow start-up: VIN ramps from 0 to the corner supply in 10 ms from a bias at zero current, zero load
VIN VIN 0 pwl(0 0 10m {vdd})
VREF VREF 0 1.25
XDUT VIN VOUT VOUT VREF 0 ldo
CL VOUT 0 200p

* The bias nodes are held at zero current for the initial point. A 10 ms ramp injects too little
* current through parasitic capacitance to start the bias, so the circuit must start it by itself,
* and an operating point left to the solver could begin on a running bias and hide one that never
* starts.
.ic v(xdut.vbn)=0 v(xdut.vbp)=0 v(xdut.vr)=0 v(xdut.oa)=0 v(xdut.oat)=0 v(xdut.ibea)=0 v(xdut.su)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* A 1 pS shunt on every node and gear integration: without them the solver stalls on a timestep
* of 1e-18 s near VIN = 0.7 V, where the bias starts, with some sizings and corners (ss, -40 C,
* bcs). The dead-bias copy of tests/test_benches.py still fails with both, at ss_cold.
option rshunt=1e12 method=gear
save v(vout) v(vin) v(vref) @n.xdut.xmsu1.nsg13_hv_pmos[ids] @n.xdut.xmb3.nsg13_hv_nmos[ids]
tran 1u 10.08m 0 2u
wrdata startup_slow.dat v(vout) v(vin) v(vref)

* start-up branch and bias at rest, at the end of the trace; the device names are the
* schematic's, so an extracted netlist needs them renamed
let last = length(v(vout)) - 1
let startup_branch_ua = @n.xdut.xmsu1.nsg13_hv_pmos[ids][last] * 1e6
let bias_ua = @n.xdut.xmb3.nsg13_hv_nmos[ids][last] * 1e6
print startup_branch_ua bias_ua
.endc
.end

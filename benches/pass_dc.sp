pass array DC current at VSG = 1.8 V and VSD = 0.45 V on its ports
VIN vin 0 {vdd}
VG g 0 {vdd-1.8}
VD d 0 {vdd-0.45}
XP d g vin parray_pass

.control
set num_threads=1
op
let id_ma = i(VD) * 1000
echo "id_ma = $&id_ma"
.endc
.end

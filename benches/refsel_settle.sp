baira reference selector, VREFH settling after a range change

.param rise=100n fall=400n stop=700n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through the port table's impedances
VRHS vrhs 0 1.0
RRH vrhs vrh 100
VRFS vrfs 0 0.3
RRF vrfs vrf 100

* coarse from a kit buffer, high from the first coarse trial to the end of the conversion
VCOA coarse_in 0 PWL(0 0 {rise} 0 {rise+1n} {vddd} {fall} {vddd} {fall+1n} 0)
XBCOA coarse_buf coarse_in vddd 0 sg13g2_buf_1
RCOA coarse_buf coarse 50

XREF vrefh vrh vrf coarse vdda 0 baira_refsel

* load of a range change: the 256-unit group, its top plate held at the common mode
* one square capacitor of 41.26 um, 2.56 pF at typical with its perimeter, which one
* of 256 units' area (40.48 um) would miss by 4%
VTOP top 0 0.7
XMSB top vrefh cap_cmim w=41.26u l=41.26u
* vrefh bus along the bitswitch row, 250 um of 3 um metal2 (31 fF from the kit's
* area and perimeter figures) and the ten bitswitches' vrefh drains, off (25 fF at
* slow_cold from a transient of those devices alone), taken as 60 fF
CBUS vrefh 0 60f

.control
save v(vrefh) v(coarse) v(vdda) v(xref.ph) v(xref.gf)
tran 0.05n 700n

* coarse edges at half the digital supply
meas tran supply_d find v(coarse) at=300n
let half = supply_d / 2
meas tran edge_rise when v(coarse)=$&half rise=1
meas tran edge_fall when v(coarse)=$&half fall=1

* final levels from the last 10 ns of each window
meas tran final_high avg v(vrefh) from=390n to=400n
meas tran final_low avg v(vrefh) from=690n to=700n

* last excursion beyond 1/4 fine lsb after each edge
let limit = 48.83e-6
let after_rise = (time gt edge_rise) * (time lt 400e-9)
let after_fall = time gt edge_fall
let miss_rise = abs(v(vrefh) - final_high) * after_rise
let miss_fall = abs(v(vrefh) - final_low) * after_fall
meas tran settled_rise when miss_rise=$&limit cross=last
meas tran settled_fall when miss_fall=$&limit cross=last
let rise_ns = (settled_rise - edge_rise) * 1e9
let fall_ns = (settled_fall - edge_fall) * 1e9
let settle_ns = rise_ns * (rise_ns ge fall_ns) + fall_ns * (rise_ns lt fall_ns)
print settle_ns

* break-before-make: the smaller of the two gate drives, each counted from its
* off level, must stay under a threshold for the whole run
let drive_vrh = v(vdda) - v(xref.ph)
let drive_vrf = v(xref.gf)
let smaller = drive_vrh * (drive_vrh lt drive_vrf) + drive_vrf * (drive_vrh ge drive_vrf)
let overlap = vecmax(smaller)
echo "rise and fall settling, ns:" $&rise_ns $&fall_ns
echo "break-before-make, peak of the smaller gate drive, V:" $&overlap
.endc

.end

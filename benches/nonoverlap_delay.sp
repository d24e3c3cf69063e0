baira non-overlap delay from SMP falling to the reference phase

.param tfall=10n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* SMP from the logic, a kit buffer on vddd, falling once the sampling state has settled
VSMPS smps 0 PWL(0 {vddd} {tfall} {vddd} {tfall+80p} 0)
RSMP smps smp_tx 50
XSMP smp smp_tx vddd 0 sg13g2_buf_1

XPH smp sin sinb ref refb vdda 0 baira_nonoverlap

* sampling gates of the ten bitswitches and the sampler's vinn gate, sample_driver row
* of sizing/tables/switch_sizes.csv, channels at a mid input level
VMID mid 0 0.4
XLSN mid sin mid 0 sg13_lv_nmos w=135.65u l=0.13u
XLSP mid sinb mid vdda sg13_lv_pmos w=132.65u l=0.13u

* the sampler's vrl nmos on REF, its channel at vrl
VVRL vrl 0 0.2
XLRN vrl ref vrl 0 sg13_lv_nmos w=4u l=0.13u

* REFB into both nor3 gates of each of the ten bitswitches, 20 x 0.3/0.13 nmos and
* 20 x 1/0.3 pmos gates
XLBN 0 refb 0 0 sg13_lv_nmos w=6u l=0.13u
XLBP vdda refb vdda vdda sg13_lv_pmos w=20u l=0.3u

* wire estimates, Metal2 at about 0.1 fF/um: SIN and SINB along the 250 um row under
* the array and 150 um up to the sampler, REFB along the row, REF to the sampler
CSIN sin 0 40f
CSINB sinb 0 40f
CREFB refb 0 25f
CREF ref 0 15f

.control
save v(smp) v(ref) v(vdda) v(vddd)
tran 10p 40n
meas tran supply find v(vdda) at=1n
meas tran logic find v(vddd) at=1n
let half = supply / 2
let logic_half = logic / 2
meas tran smp_fall when v(smp)=$&logic_half fall=1
meas tran ref_rise when v(ref)=$&half rise=1 td=$&smp_fall
let delay_ns = (ref_rise - smp_fall) * 1e9
print delay_ns
.endc

.end
